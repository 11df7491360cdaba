v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdrv: 1.2 V to 3.3 V clock level shifter and a balanced buffer for the 19 latches (CK = CLK, CKB = not CLK)} -400 -400 0 0 0.30 0.30 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -400 -290 0 0 {name=p7 lab=DVSS}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=CLK}
C {opin.sym} -400 -250 0 0 {name=p5 lab=CK}
C {opin.sym} -400 -230 0 0 {name=p6 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=DVDD}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=DVDD}
T {DVDD inverter: complement of CLK} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=CLKB}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=DVSS}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=AVSS}
T {DVDD inverter pull-down: source on DVSS, body on AVSS (the common substrate). 2u: CLKB's fall lets go of n2 sooner, so CKB falls and the latches close earlier at the hold crossing} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MLN1 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=AVSS}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=AVSS}
T {LS pull-down, gate at DVDD only: 0.77 mA at ss_cold, 3x the PMOS at 3.6 V; its fall starts CK's rise} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MLN2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 920 30 0 1 {name=l20 lab=AVSS}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 920 0 0 1 {name=l22 lab=AVSS}
T {LS pull-down, mirror} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MLP1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=AVDD}
T {LS cross-coupled PMOS: about 0.25 mA for the rise, a third of the NMOS at ss_cold 3.6 V} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MLP2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 1520 30 0 1 {name=l28 lab=n2}
C {lab_pin.sym} 1480 0 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=AVDD}
T {LS cross-coupled PMOS} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MA1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 20 280 0 1 {name=l32 lab=a1}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=AVDD}
T {buffer stage 1: small, it loads the LS node} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MA1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l35 lab=a1}
C {lab_pin.sym} 320 280 0 1 {name=l36 lab=AVSS}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 320 250 0 1 {name=l38 lab=AVSS}
T {stage 1 pull-down, 2u: its low threshold turns n1's rise over sooner and its fall later, which widens the latches' window at both ends} 240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MA2P l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 620 280 0 1 {name=l40 lab=a2}
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=AVDD}
T {stage 2} 540 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MA2N l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l43 lab=a2}
C {lab_pin.sym} 920 280 0 1 {name=l44 lab=AVSS}
C {lab_pin.sym} 880 250 0 0 {name=l45 lab=a1}
C {lab_pin.sym} 920 250 0 1 {name=l46 lab=AVSS}
T {stage 2 pull-down} 840 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MA3P l=0.4u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 1220 280 0 1 {name=l48 lab=CK}
C {lab_pin.sym} 1180 250 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 1220 250 0 1 {name=l50 lab=AVDD}
T {stage 3: CK drives only its spine rail (no device in swdrv); sized as MB3P so that n1 and n2 see the same load} 1140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MA3N l=0.45u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l51 lab=CK}
C {lab_pin.sym} 1520 280 0 1 {name=l52 lab=AVSS}
C {lab_pin.sym} 1480 250 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 1520 250 0 1 {name=l54 lab=AVSS}
T {stage 3 pull-down} 1440 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MB1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 20 530 0 1 {name=l56 lab=b1}
C {lab_pin.sym} -20 500 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 20 500 0 1 {name=l58 lab=AVDD}
T {buffer stage 1: small, it loads the LS node} -60 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MB1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l59 lab=b1}
C {lab_pin.sym} 320 530 0 1 {name=l60 lab=AVSS}
C {lab_pin.sym} 280 500 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 320 500 0 1 {name=l62 lab=AVSS}
T {stage 1 pull-down, 2u, as MA1N} 240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MB2P l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} 620 530 0 1 {name=l64 lab=b2}
C {lab_pin.sym} 580 500 0 0 {name=l65 lab=b1}
C {lab_pin.sym} 620 500 0 1 {name=l66 lab=AVDD}
T {stage 2} 540 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MB2N l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l67 lab=b2}
C {lab_pin.sym} 920 530 0 1 {name=l68 lab=AVSS}
C {lab_pin.sym} 880 500 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 920 500 0 1 {name=l70 lab=AVSS}
T {stage 2 pull-down} 840 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MB3P l=0.4u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} 1220 530 0 1 {name=l72 lab=CKB}
C {lab_pin.sym} 1180 500 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 1220 500 0 1 {name=l74 lab=AVDD}
T {stage 3: the 19 latch tails (about 0.35 pF) and the spine rail (about 60 fF)} 1140 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MB3N l=0.45u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l75 lab=CKB}
C {lab_pin.sym} 1520 530 0 1 {name=l76 lab=AVSS}
C {lab_pin.sym} 1480 500 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 1520 500 0 1 {name=l78 lab=AVSS}
T {stage 3 pull-down} 1440 545 0 0 0.15 0.15 {}
