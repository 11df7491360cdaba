v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascode mirror from IREF (100 uA in) -> 125 uA into the 8 reference units (REF) -> VBN; VCAS; VLO; power-down parking.} -600 -860 0 0 0.3 0.3 {}
T {Ratio: 100 uA * 5/4 (NMOS, matched units) * 1 (PMOS) = 125 uA = 8 reference units; each array unit copies 125/8 = 15.625 uA.} -600 -838 0 0 0.3 0.3 {}
T {VBN is the drain of the reference cascode MRC (gate VCAS), so the reference units sit at the array units' V_DS.} -600 -816 0 0 0.3 0.3 {}
T {VCAS = V(VR) + VGS of a cellsw-cascode replica: the units' V_DS is 25 uA * RV = 0.65 V whatever the cascode's VGS.} -600 -794 0 0 0.3 0.3 {}
T {VLO = AVDD - 25 uA * RLO + (VSG_MF - VSG_MPD): PMOS follower MF sinks the drivers' charge; MPU is its pull-up;} -600 -772 0 0 0.3 0.3 {}
T {MB (boost) recharges VLO from AVSS after power-down and turns off once MF conducts (sensed by MS2..MS6).} -600 -750 0 0 0.3 0.3 {}
T {PD high (PDH at AVDD): IREF, NG, VBN, VCAS, VLO to AVSS; PG, PGC, C, GB to AVDD; MPUS opens the pull-up: no static path.} -600 -728 0 0 0.3 0.3 {}
T {Recharge loop (boost on): VLO -> MF (gm 0.39 mS) -> MS2:MS3 (1/6.75) -> MS4:MS5 -> GB (4 Mohm, 25 fF) -> MB (gm 0.52 mS) -> VLO (0.84 mS, 108 pF). Figures at tt, 500 uA sink.} -600 -706 0 0 0.3 0.3 {}
T {Uncompensated: T0 = 0.39m/6.75 * 4M * 0.52m / 0.84m = 130, poles at 1.6 MHz (GB) and 1.2 MHz (VLO): crossing near 14 MHz with no margin, so the loop rang at 11 MHz.} -600 -684 0 0 0.3 0.3 {}
T {RZ + CC from GB to AVDD: pole 1/(2 pi 4M 0.5p) = 80 kHz, zero 1/(2 pi 200k 0.5p) = 1.6 MHz on VLO's pole; above it T = (gm_MF/6.75) RZ gm_MB / (w 108p): crossing 7-9 MHz,} -600 -662 0 0 0.3 0.3 {}
T {under RZ's pole with GB's 25 fF (32 MHz) and the mirror poles (about 40 MHz): 60.7 deg worst (ss_cold, 500 uA sink) over the active range at tt, ss_cold and ff_hot (vloloop bench).} -600 -640 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -600 -540 0 0 {name=p10 lab=DVSS}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=PD}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=IREF}
C {iopin.sym} -600 -480 0 0 {name=p6 lab=REF}
C {opin.sym} -600 -460 0 0 {name=p7 lab=VBN}
C {opin.sym} -600 -440 0 0 {name=p8 lab=VCAS}
C {iopin.sym} -600 -420 0 0 {name=p9 lab=VLO}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PDBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {DVDD inverter: PDBL = not PD, for the shifter's other input} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=PDBL}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=PD}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=DVSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=AVSS}
T {minimum inverter, on DVDD and DVSS; a static signal. Body on AVSS: the lv NMOS sits in the common p-substrate} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MLS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=PDHB}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=PD}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=AVSS}
T {shifter pull-downs: 1.08 V gate drive at ss_cold, 8x stronger than the 0.5/2 PMOS loads} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MLS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=PDH}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=PDBL}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=AVSS}
T {as MLS1} 1160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MLS3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=PDH}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=PDHB}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=AVDD}
T {cross-coupled loads, weak: no static current in either state} 1560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MLS4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=PDHB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=PDH}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=AVDD}
T {as MLS3} 1960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN1_0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=NG}
C {lab_pin.sym} 2380 0 0 1 {name=l26 lab=NG}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=AVSS}
T {input diode: 4 units of 25 uA; W/L 4, V_ov about 0.3 V, W*L 16 um2 for the 5:4 match} 2360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MN1C_0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=IREF}
C {lab_pin.sym} 2780 0 0 1 {name=l30 lab=IREF}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=NG}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=AVSS}
T {stacked cascode diode: V(IREF) = VGS + VGS_c sets the NMOS cascode gates} 2760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1_1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=NG}
C {lab_pin.sym} -20 200 0 1 {name=l34 lab=NG}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=AVSS}
T {unit, as MN1_0} -40 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1C_1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=IREF}
C {lab_pin.sym} 380 200 0 1 {name=l38 lab=IREF}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=NG}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=AVSS}
T {unit, as MN1C_0} 360 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN1_2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=NG}
C {lab_pin.sym} 780 200 0 1 {name=l42 lab=NG}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=AVSS}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=AVSS}
T {unit, as MN1_0} 760 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN1C_2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=IREF}
C {lab_pin.sym} 1180 200 0 1 {name=l46 lab=IREF}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=NG}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=AVSS}
T {unit, as MN1C_0} 1160 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN1_3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=NG}
C {lab_pin.sym} 1580 200 0 1 {name=l50 lab=NG}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=AVSS}
T {unit, as MN1_0} 1560 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MN1C_3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l53 lab=IREF}
C {lab_pin.sym} 1980 200 0 1 {name=l54 lab=IREF}
C {lab_pin.sym} 2020 230 0 1 {name=l55 lab=NG}
C {lab_pin.sym} 2020 200 0 1 {name=l56 lab=AVSS}
T {unit, as MN1C_0} 1960 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN2_0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 2380 200 0 1 {name=l58 lab=NG}
C {lab_pin.sym} 2420 230 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 2420 200 0 1 {name=l60 lab=AVSS}
T {5:4 output: 100 uA * 5/4 = 125 uA; V_DS = V(IREF) - VGS_c = VGS, as the input's} 2360 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MN2C_0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 2780 200 0 1 {name=l62 lab=IREF}
C {lab_pin.sym} 2820 230 0 1 {name=l63 lab=N2}
C {lab_pin.sym} 2820 200 0 1 {name=l64 lab=AVSS}
T {cascode unit, as MN1C} 2760 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN2_1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=N2}
C {lab_pin.sym} -20 400 0 1 {name=l66 lab=NG}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=AVSS}
T {unit, as MN2_0} -40 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN2C_1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l69 lab=PG}
C {lab_pin.sym} 380 400 0 1 {name=l70 lab=IREF}
C {lab_pin.sym} 420 430 0 1 {name=l71 lab=N2}
C {lab_pin.sym} 420 400 0 1 {name=l72 lab=AVSS}
T {cascode unit, as MN1C} 360 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MN2_2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l73 lab=N2}
C {lab_pin.sym} 780 400 0 1 {name=l74 lab=NG}
C {lab_pin.sym} 820 430 0 1 {name=l75 lab=AVSS}
C {lab_pin.sym} 820 400 0 1 {name=l76 lab=AVSS}
T {unit, as MN2_0} 760 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN2C_2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l77 lab=PG}
C {lab_pin.sym} 1180 400 0 1 {name=l78 lab=IREF}
C {lab_pin.sym} 1220 430 0 1 {name=l79 lab=N2}
C {lab_pin.sym} 1220 400 0 1 {name=l80 lab=AVSS}
T {cascode unit, as MN1C} 1160 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN2_3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l81 lab=N2}
C {lab_pin.sym} 1580 400 0 1 {name=l82 lab=NG}
C {lab_pin.sym} 1620 430 0 1 {name=l83 lab=AVSS}
C {lab_pin.sym} 1620 400 0 1 {name=l84 lab=AVSS}
T {unit, as MN2_0} 1560 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MN2C_3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l85 lab=PG}
C {lab_pin.sym} 1980 400 0 1 {name=l86 lab=IREF}
C {lab_pin.sym} 2020 430 0 1 {name=l87 lab=N2}
C {lab_pin.sym} 2020 400 0 1 {name=l88 lab=AVSS}
T {cascode unit, as MN1C} 1960 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MN2_4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l89 lab=N2}
C {lab_pin.sym} 2380 400 0 1 {name=l90 lab=NG}
C {lab_pin.sym} 2420 430 0 1 {name=l91 lab=AVSS}
C {lab_pin.sym} 2420 400 0 1 {name=l92 lab=AVSS}
T {unit, as MN2_0} 2360 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MN2C_4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l93 lab=PG}
C {lab_pin.sym} 2780 400 0 1 {name=l94 lab=IREF}
C {lab_pin.sym} 2820 430 0 1 {name=l95 lab=N2}
C {lab_pin.sym} 2820 400 0 1 {name=l96 lab=AVSS}
T {cascode unit, as MN1C} 2760 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=N3}
C {lab_pin.sym} -20 600 0 1 {name=l98 lab=NG}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=AVSS}
T {one unit, 25 uA: bias of the PMOS cascode gate PGC} -40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN3C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l101 lab=PGC}
C {lab_pin.sym} 380 600 0 1 {name=l102 lab=IREF}
C {lab_pin.sym} 420 630 0 1 {name=l103 lab=N3}
C {lab_pin.sym} 420 600 0 1 {name=l104 lab=AVSS}
T {cascode unit, as MN1C} 360 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l105 lab=C}
C {lab_pin.sym} 780 600 0 1 {name=l106 lab=NG}
C {lab_pin.sym} 820 630 0 1 {name=l107 lab=AVSS}
C {lab_pin.sym} 820 600 0 1 {name=l108 lab=AVSS}
T {one unit, 25 uA through RLO: no cascode, C sits at 0.9 V at ss_cold} 760 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP1_0 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l109 lab=AVDD}
C {lab_pin.sym} 1180 600 0 1 {name=l110 lab=PG}
C {lab_pin.sym} 1220 630 0 1 {name=l111 lab=P1}
C {lab_pin.sym} 1220 600 0 1 {name=l112 lab=AVDD}
T {PMOS diode side, 5 units of 25 uA: W/L 16, VSG about 1.0 V} 1160 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MP1C_0 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l113 lab=P1}
C {lab_pin.sym} 1580 600 0 1 {name=l114 lab=PGC}
C {lab_pin.sym} 1620 630 0 1 {name=l115 lab=PG}
C {lab_pin.sym} 1620 600 0 1 {name=l116 lab=AVDD}
T {low-voltage cascode unit, L 0.5 (only V_DS is held)} 1560 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MP2_0 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l117 lab=AVDD}
C {lab_pin.sym} 1980 600 0 1 {name=l118 lab=PG}
C {lab_pin.sym} 2020 630 0 1 {name=l119 lab=P2}
C {lab_pin.sym} 2020 600 0 1 {name=l120 lab=AVDD}
T {1:1 output: 125 uA into VBN/REF, matched units} 1960 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MP2C_0 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l121 lab=P2}
C {lab_pin.sym} 2380 600 0 1 {name=l122 lab=PGC}
C {lab_pin.sym} 2420 630 0 1 {name=l123 lab=VBN}
C {lab_pin.sym} 2420 600 0 1 {name=l124 lab=AVDD}
T {cascode unit, as MP1C: output stays saturated up to AVDD - 0.7 V} 2360 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MP1_1 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l125 lab=AVDD}
C {lab_pin.sym} 2780 600 0 1 {name=l126 lab=PG}
C {lab_pin.sym} 2820 630 0 1 {name=l127 lab=P1}
C {lab_pin.sym} 2820 600 0 1 {name=l128 lab=AVDD}
T {unit, as MP1_0} 2760 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP1C_1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=P1}
C {lab_pin.sym} -20 800 0 1 {name=l130 lab=PGC}
C {lab_pin.sym} 20 830 0 1 {name=l131 lab=PG}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=AVDD}
T {low-voltage cascode unit, L 0.5 (only V_DS is held)} -40 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MP2_1 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l133 lab=AVDD}
C {lab_pin.sym} 380 800 0 1 {name=l134 lab=PG}
C {lab_pin.sym} 420 830 0 1 {name=l135 lab=P2}
C {lab_pin.sym} 420 800 0 1 {name=l136 lab=AVDD}
T {unit, as MP2_0} 360 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MP2C_1 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l137 lab=P2}
C {lab_pin.sym} 780 800 0 1 {name=l138 lab=PGC}
C {lab_pin.sym} 820 830 0 1 {name=l139 lab=VBN}
C {lab_pin.sym} 820 800 0 1 {name=l140 lab=AVDD}
T {cascode unit, as MP1C: output stays saturated up to AVDD - 0.7 V} 760 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP1_2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l141 lab=AVDD}
C {lab_pin.sym} 1180 800 0 1 {name=l142 lab=PG}
C {lab_pin.sym} 1220 830 0 1 {name=l143 lab=P1}
C {lab_pin.sym} 1220 800 0 1 {name=l144 lab=AVDD}
T {unit, as MP1_0} 1160 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MP1C_2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l145 lab=P1}
C {lab_pin.sym} 1580 800 0 1 {name=l146 lab=PGC}
C {lab_pin.sym} 1620 830 0 1 {name=l147 lab=PG}
C {lab_pin.sym} 1620 800 0 1 {name=l148 lab=AVDD}
T {low-voltage cascode unit, L 0.5 (only V_DS is held)} 1560 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MP2_2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l149 lab=AVDD}
C {lab_pin.sym} 1980 800 0 1 {name=l150 lab=PG}
C {lab_pin.sym} 2020 830 0 1 {name=l151 lab=P2}
C {lab_pin.sym} 2020 800 0 1 {name=l152 lab=AVDD}
T {unit, as MP2_0} 1960 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MP2C_2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l153 lab=P2}
C {lab_pin.sym} 2380 800 0 1 {name=l154 lab=PGC}
C {lab_pin.sym} 2420 830 0 1 {name=l155 lab=VBN}
C {lab_pin.sym} 2420 800 0 1 {name=l156 lab=AVDD}
T {cascode unit, as MP1C: output stays saturated up to AVDD - 0.7 V} 2360 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=MP1_3 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l157 lab=AVDD}
C {lab_pin.sym} 2780 800 0 1 {name=l158 lab=PG}
C {lab_pin.sym} 2820 830 0 1 {name=l159 lab=P1}
C {lab_pin.sym} 2820 800 0 1 {name=l160 lab=AVDD}
T {unit, as MP1_0} 2760 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP1C_3 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=P1}
C {lab_pin.sym} -20 1000 0 1 {name=l162 lab=PGC}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=PG}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=AVDD}
T {low-voltage cascode unit, L 0.5 (only V_DS is held)} -40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MP2_3 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l165 lab=AVDD}
C {lab_pin.sym} 380 1000 0 1 {name=l166 lab=PG}
C {lab_pin.sym} 420 1030 0 1 {name=l167 lab=P2}
C {lab_pin.sym} 420 1000 0 1 {name=l168 lab=AVDD}
T {unit, as MP2_0} 360 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MP2C_3 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l169 lab=P2}
C {lab_pin.sym} 780 1000 0 1 {name=l170 lab=PGC}
C {lab_pin.sym} 820 1030 0 1 {name=l171 lab=VBN}
C {lab_pin.sym} 820 1000 0 1 {name=l172 lab=AVDD}
T {cascode unit, as MP1C: output stays saturated up to AVDD - 0.7 V} 760 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MP1_4 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l173 lab=AVDD}
C {lab_pin.sym} 1180 1000 0 1 {name=l174 lab=PG}
C {lab_pin.sym} 1220 1030 0 1 {name=l175 lab=P1}
C {lab_pin.sym} 1220 1000 0 1 {name=l176 lab=AVDD}
T {unit, as MP1_0} 1160 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=MP1C_4 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l177 lab=P1}
C {lab_pin.sym} 1580 1000 0 1 {name=l178 lab=PGC}
C {lab_pin.sym} 1620 1030 0 1 {name=l179 lab=PG}
C {lab_pin.sym} 1620 1000 0 1 {name=l180 lab=AVDD}
T {low-voltage cascode unit, L 0.5 (only V_DS is held)} 1560 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=MP2_4 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l181 lab=AVDD}
C {lab_pin.sym} 1980 1000 0 1 {name=l182 lab=PG}
C {lab_pin.sym} 2020 1030 0 1 {name=l183 lab=P2}
C {lab_pin.sym} 2020 1000 0 1 {name=l184 lab=AVDD}
T {unit, as MP2_0} 1960 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1000 0 0 {name=MP2C_4 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l185 lab=P2}
C {lab_pin.sym} 2380 1000 0 1 {name=l186 lab=PGC}
C {lab_pin.sym} 2420 1030 0 1 {name=l187 lab=VBN}
C {lab_pin.sym} 2420 1000 0 1 {name=l188 lab=AVDD}
T {cascode unit, as MP1C: output stays saturated up to AVDD - 0.7 V} 2360 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1000 0 0 {name=MP3 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 1 {name=l189 lab=AVDD}
C {lab_pin.sym} 2780 1000 0 1 {name=l190 lab=PG}
C {lab_pin.sym} 2820 1030 0 1 {name=l191 lab=P3}
C {lab_pin.sym} 2820 1000 0 1 {name=l192 lab=AVDD}
T {one unit, 25 uA into the VCAS stack} 2760 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP3C l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=P3}
C {lab_pin.sym} -20 1200 0 1 {name=l194 lab=PGC}
C {lab_pin.sym} 20 1230 0 1 {name=l195 lab=VCAS}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=AVDD}
T {cascode unit, as MP1C} -40 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP5 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l197 lab=AVDD}
C {lab_pin.sym} 380 1200 0 1 {name=l198 lab=PGC}
C {lab_pin.sym} 420 1230 0 1 {name=l199 lab=PGC}
C {lab_pin.sym} 420 1200 0 1 {name=l200 lab=AVDD}
T {W/L 3 vs 16 at 25 uA: VSG about 0.4 V above a unit's, so each mirror unit keeps V_SD about 0.4 V} 360 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MRC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l201 lab=VBN}
C {lab_pin.sym} 780 1200 0 1 {name=l202 lab=VCAS}
C {lab_pin.sym} 820 1230 0 1 {name=l203 lab=REF}
C {lab_pin.sym} 820 1200 0 1 {name=l204 lab=AVSS}
T {reference cascode, 125 uA: half the cellsw cascode (20u/1u at 250 uA), same density, so V(REF) = V_DS of the array units; VBN is its drain} 760 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MVC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l205 lab=VCAS}
C {lab_pin.sym} 1180 1200 0 1 {name=l206 lab=VCAS}
C {lab_pin.sym} 1220 1230 0 1 {name=l207 lab=VR}
C {lab_pin.sym} 1220 1200 0 1 {name=l208 lab=AVSS}
T {cascode replica at 25 uA, same density: VCAS = V(VR) + VGS_cas} 1160 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RV w=1e-6 l=100e-6 model=rppd body=AVSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l209 lab=VR}
C {lab_pin.sym} 1600 1230 0 1 {name=l210 lab=AVSS}
T {25 uA x 26 kohm = 0.65 V = V_DS of the units (V_DSAT 0.30-0.35 V): 0.3 V of margin, 0.24 V at bcs} 1560 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RLO w=1e-6 l=184.6e-6 model=rppd body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l211 lab=AVDD}
C {lab_pin.sym} 2000 1230 0 1 {name=l212 lab=B}
T {25 uA x 48 kohm = 1.2 V below AVDD} 1960 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MPD l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l213 lab=B}
C {lab_pin.sym} 2380 1200 0 1 {name=l214 lab=C}
C {lab_pin.sym} 2420 1230 0 1 {name=l215 lab=C}
C {lab_pin.sym} 2420 1200 0 1 {name=l216 lab=B}
T {level shift diode, 25 uA, matched in density to MF} 2360 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MF l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l217 lab=VLO}
C {lab_pin.sym} 2780 1200 0 1 {name=l218 lab=C}
C {lab_pin.sym} 2820 1230 0 1 {name=l219 lab=SN}
C {lab_pin.sym} 2820 1200 0 1 {name=l220 lab=VLO}
T {PMOS source follower: sinks the drivers' charge (R9); 4x MPD for about 100 uA} 2760 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPU l=1u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l221 lab=PU}
C {lab_pin.sym} -20 1400 0 1 {name=l222 lab=VLO}
C {lab_pin.sym} 20 1430 0 1 {name=l223 lab=VLO}
C {lab_pin.sym} 20 1400 0 1 {name=l224 lab=AVDD}
T {diode pull-up: about 100 uA at VSG 1.2 V, about 1 mA with VLO parked at AVSS (recharge)} -40 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MPUS l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l225 lab=AVDD}
C {lab_pin.sym} 380 1400 0 1 {name=l226 lab=PDH}
C {lab_pin.sym} 420 1430 0 1 {name=l227 lab=PU}
C {lab_pin.sym} 420 1400 0 1 {name=l228 lab=AVDD}
T {power-down switch of the pull-up} 360 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MS2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l229 lab=SN}
C {lab_pin.sym} 780 1400 0 1 {name=l230 lab=SN}
C {lab_pin.sym} 820 1430 0 1 {name=l231 lab=AVSS}
C {lab_pin.sym} 820 1400 0 1 {name=l232 lab=AVSS}
T {MF's current returns through this diode: it senses VLO's arrival} 760 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MS3 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l233 lab=GP2}
C {lab_pin.sym} 1180 1400 0 1 {name=l234 lab=SN}
C {lab_pin.sym} 1220 1430 0 1 {name=l235 lab=AVSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l236 lab=AVSS}
T {1/8 of MF's current: over 10 uA once VLO is within about 0.1 V of its level} 1160 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=MS4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l237 lab=AVDD}
C {lab_pin.sym} 1580 1400 0 1 {name=l238 lab=GP2}
C {lab_pin.sym} 1620 1430 0 1 {name=l239 lab=GP2}
C {lab_pin.sym} 1620 1400 0 1 {name=l240 lab=AVDD}
T {1:1 PMOS mirror of MS3's current} 1560 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MS5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l241 lab=AVDD}
C {lab_pin.sym} 1980 1400 0 1 {name=l242 lab=GP2}
C {lab_pin.sym} 2020 1430 0 1 {name=l243 lab=GB}
C {lab_pin.sym} 2020 1400 0 1 {name=l244 lab=AVDD}
T {pulls GB to AVDD (boost off) against MS6 once MF conducts} 1960 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MS6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l245 lab=GB}
C {lab_pin.sym} 2380 1400 0 1 {name=l246 lab=NG}
C {lab_pin.sym} 2420 1430 0 1 {name=l247 lab=AVSS}
C {lab_pin.sym} 2420 1400 0 1 {name=l248 lab=AVSS}
T {about 6 uA: holds GB low (boost on) while MF is off, i.e. while VLO is far below its level} 2360 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1400 0 0 {name=MB l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l249 lab=PU}
C {lab_pin.sym} 2780 1400 0 1 {name=l250 lab=GB}
C {lab_pin.sym} 2820 1430 0 1 {name=l251 lab=VLO}
C {lab_pin.sym} 2820 1400 0 1 {name=l252 lab=AVDD}
T {wake-up boost: about 1.5 mA while VLO recharges from AVSS; off in steady state (GB at AVDD)} 2760 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RZ w=0.5e-6 l=389e-6 model=rppd body=AVDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l301 lab=GB}
C {lab_pin.sym} 0 2030 0 1 {name=l302 lab=GX}
T {loop zero: 200 kohm with CC puts it at 1.6 MHz, on VLO's pole} -40 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1970 0 1 {name=l303 lab=AVDD}
C {lab_pin.sym} 400 2030 0 1 {name=l304 lab=GX}
T {0.5 pF to AVDD, MB's source side: dominant pole near 80 kHz with GB's 4 Mohm. Keep CC small: MS6's 6 uA must pull it down before the boost turns on at wake-up (2 pF with 100 kohm took VLO 0.53 us to come within 20 mV, against 0.22 us)} 360 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MSGB l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l253 lab=AVDD}
C {lab_pin.sym} -20 1600 0 1 {name=l254 lab=PDHB}
C {lab_pin.sym} 20 1630 0 1 {name=l255 lab=GB}
C {lab_pin.sym} 20 1600 0 1 {name=l256 lab=AVDD}
T {GB to AVDD in power-down} -40 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CLO0 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l257 lab=AVDD}
C {lab_pin.sym} 400 1630 0 1 {name=l258 lab=VLO}
T {14 x 7.8 pF cap_cmim 54.3 x 95 um (1.5 fF/um2): 109 pF to AVDD (VLO follows AVDD); 81 pF gave 22 mV ripple at ss_cold (vlo bench), 108 pF for <= 20 mV. One MIM may hold at most 5625 um2 (MIM.g), so the 108 pF of eight 95 x 95 um devices is drawn as 14 of the same total area} 360 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CLO1 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l259 lab=AVDD}
C {lab_pin.sym} 800 1630 0 1 {name=l260 lab=VLO}
T {as CLO0} 760 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CLO2 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l261 lab=AVDD}
C {lab_pin.sym} 1200 1630 0 1 {name=l262 lab=VLO}
T {as CLO0} 1160 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CLO3 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l263 lab=AVDD}
C {lab_pin.sym} 1600 1630 0 1 {name=l264 lab=VLO}
T {as CLO0} 1560 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=CLO4 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 1 {name=l265 lab=AVDD}
C {lab_pin.sym} 2000 1630 0 1 {name=l266 lab=VLO}
T {as CLO0} 1960 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CLO5 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l267 lab=AVDD}
C {lab_pin.sym} 2400 1630 0 1 {name=l268 lab=VLO}
T {as CLO0} 2360 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CLO6 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l960 lab=AVDD}
C {lab_pin.sym} 400 1830 0 1 {name=l961 lab=VLO}
T {as CLO0} 360 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CLO7 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l970 lab=AVDD}
C {lab_pin.sym} 800 1830 0 1 {name=l971 lab=VLO}
T {as CLO0} 760 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CLO8 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l996 lab=AVDD}
C {lab_pin.sym} 0 2230 0 1 {name=l997 lab=VLO}
T {as CLO0} -40 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2200 0 0 {name=CLO9 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2170 0 1 {name=l998 lab=AVDD}
C {lab_pin.sym} 400 2230 0 1 {name=l999 lab=VLO}
T {as CLO0} 360 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CLO10 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l1000 lab=AVDD}
C {lab_pin.sym} 800 2230 0 1 {name=l1001 lab=VLO}
T {as CLO0} 760 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=CLO11 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 1 {name=l1002 lab=AVDD}
C {lab_pin.sym} 1200 2230 0 1 {name=l1003 lab=VLO}
T {as CLO0} 1160 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2200 0 0 {name=CLO12 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 1 {name=l1004 lab=AVDD}
C {lab_pin.sym} 1600 2230 0 1 {name=l1005 lab=VLO}
T {as CLO0} 1560 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2200 0 0 {name=CLO13 model=cap_cmim w=54.3e-6 l=95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 1 {name=l1006 lab=AVDD}
C {lab_pin.sym} 2000 2230 0 1 {name=l1007 lab=VLO}
T {as CLO0} 1960 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=MSI l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l269 lab=IREF}
C {lab_pin.sym} 2780 1600 0 1 {name=l270 lab=PDH}
C {lab_pin.sym} 2820 1630 0 1 {name=l271 lab=AVSS}
C {lab_pin.sym} 2820 1600 0 1 {name=l272 lab=AVSS}
T {holds IREF at AVSS: 100 uA at a few mV} 2760 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MSG l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l273 lab=NG}
C {lab_pin.sym} -20 1800 0 1 {name=l274 lab=PDH}
C {lab_pin.sym} 20 1830 0 1 {name=l275 lab=AVSS}
C {lab_pin.sym} 20 1800 0 1 {name=l276 lab=AVSS}
T {NMOS mirror gates to AVSS} -40 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MSB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l277 lab=VBN}
C {lab_pin.sym} 380 1800 0 1 {name=l278 lab=PDH}
C {lab_pin.sym} 420 1830 0 1 {name=l279 lab=AVSS}
C {lab_pin.sym} 420 1800 0 1 {name=l280 lab=AVSS}
T {VBN to AVSS} 360 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MSC l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l281 lab=VCAS}
C {lab_pin.sym} 780 1800 0 1 {name=l282 lab=PDH}
C {lab_pin.sym} 820 1830 0 1 {name=l283 lab=AVSS}
C {lab_pin.sym} 820 1800 0 1 {name=l284 lab=AVSS}
T {VCAS to AVSS} 760 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MSL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l285 lab=VLO}
C {lab_pin.sym} 1180 1800 0 1 {name=l286 lab=PDH}
C {lab_pin.sym} 1220 1830 0 1 {name=l287 lab=AVSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l288 lab=AVSS}
T {VLO parked at AVSS} 1160 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MSP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l289 lab=AVDD}
C {lab_pin.sym} 1580 1800 0 1 {name=l290 lab=PDHB}
C {lab_pin.sym} 1620 1830 0 1 {name=l291 lab=PG}
C {lab_pin.sym} 1620 1800 0 1 {name=l292 lab=AVDD}
T {PMOS mirror gates to AVDD} 1560 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MSPC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l293 lab=AVDD}
C {lab_pin.sym} 1980 1800 0 1 {name=l294 lab=PDHB}
C {lab_pin.sym} 2020 1830 0 1 {name=l295 lab=PGC}
C {lab_pin.sym} 2020 1800 0 1 {name=l296 lab=AVDD}
T {PMOS cascode gates to AVDD} 1960 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=MSCC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l297 lab=AVDD}
C {lab_pin.sym} 2380 1800 0 1 {name=l298 lab=PDHB}
C {lab_pin.sym} 2420 1830 0 1 {name=l299 lab=C}
C {lab_pin.sym} 2420 1800 0 1 {name=l300 lab=AVDD}
T {C to AVDD: MF and MPD off, no path through RLO} 2360 1845 0 0 0.15 0.15 {}
