v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {digisub_pair: kit standard cells on DVDD/DVSS driving an hv NMOS on AVDD/AVSS, to try the two grounds on one substrate} -400 -400 0 0 0.30 0.30 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=DVSS}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -400 -290 0 0 {name=p4 lab=AVSS}
C {ipin.sym} -400 -270 0 0 {name=p5 lab=IN}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUT}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=INB}
T {input stage, the smallest inverter} -40 30 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 0 0 0 {name=x2 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=GATE}
T {drives MN's gate and its wire} 160 30 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_decap_4.sym} 400 0 0 0 {name=x3 VDD=DVDD VSS=DVSS prefix=sg13g2_ }
T {decap, one of the flow's filler cells for this kit} 360 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 20 280 0 1 {name=l6 lab=AVSS}
C {lab_pin.sym} -20 250 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=AVSS}
T {pull-down with only DVDD on its gate: 78 uA saturated at ss_cold, 7x MP's, so OUT's low stays near 20 mV} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 320 280 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 280 250 0 0 {name=l11 lab=AVSS}
C {lab_pin.sym} 320 250 0 1 {name=l12 lab=AVDD}
T {always-on load, long and narrow: 11 to 13 uA over the corners} 240 295 0 0 0.15 0.15 {}
