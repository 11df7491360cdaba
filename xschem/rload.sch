v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rload: the two on-chip rppd 50 ohm loads of monsteer, OUTP and OUTN to AVDD.} -200 -260 0 0 0.3 0.3 {}
T {Kit formula (rppd.sym, b=0): R = 70e-6/w + 260 * l / (w + 6 nm) at 260 ohm/sq typ.} -200 -230 0 0 0.25 0.25 {}
T {w=20u: 3.5 ohm of contacts + 13.0 ohm/um -> l = 46.5 / 13.0 = 3.58 um -> 50.0 ohm typ,} -200 -205 0 0 0.25 0.25 {}
T {45.3 ohm (bcs, 234 ohm/sq) .. 55.0 ohm (wcs, 286 ohm/sq). 4 mA full scale in 20 um of width:} -200 -180 0 0 0.25 0.25 {}
T {0.2 mA/um, 0.2 V across each load. The port list has no AVSS: the poly body terminal (its field-oxide capacitance) returns to AVDD, an AC ground for these loads.} -200 -155 0 0 0.25 0.25 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=OUTN}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=20e-6 l=3.58e-6 model=rppd body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=OUTP}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RN w=20e-6 l=3.58e-6 model=rppd body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=AVDD}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=OUTN}
