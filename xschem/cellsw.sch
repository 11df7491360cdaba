v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cellsw: cascode and minimum-length switch pair of one DAC cell} -400 -400 0 0 0.30 0.30 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=AVSS}
C {ipin.sym} -400 -330 0 0 {name=p2 lab=VCAS}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=S}
C {ipin.sym} -400 -290 0 0 {name=p4 lab=GP}
C {ipin.sym} -400 -270 0 0 {name=p5 lab=GN}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=IOP}
C {iopin.sym} -400 -230 0 0 {name=p7 lab=ION}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCAS l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=cn}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VCAS}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=AVSS}
T {cascode: wide for a small VGS at 250 uA (unary), so VCAS leaves the unit sources in saturation} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MSP l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 lab=IOP}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=cn}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=GP}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=AVSS}
T {switch to IOP: L minimum; W so that cn = AVDD - VGS,on is about 1.6 V at ss_cold, 250 uA} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=ION}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=cn}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=GN}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=AVSS}
T {switch to ION, equal to MSP} 540 45 0 0 0.15 0.15 {}
