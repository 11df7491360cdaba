v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv: synchronized switch driver (level shifter, CK-low-transparent latch, VLO..AVDD output with a high crossing)} -400 -480 0 0 0.30 0.30 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -400 -290 0 0 {name=p4 lab=VLO}
C {ipin.sym} -400 -270 0 0 {name=p5 lab=CK}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=CKB}
C {ipin.sym} -400 -230 0 0 {name=p7 lab=D}
C {opin.sym} -400 -210 0 0 {name=p8 lab=GP}
C {opin.sym} -400 -190 0 0 {name=p9 lab=GN}
T {D high: GP high (switch to IOP on), GN low. Latch transparent while CK is low, so every cell switches on CLK's falling edge.} -400 -450 0 0 0.20 0.20 {}
T {High crossing: each output's pull-up (MUP/MUN) turns on at once; its pull-down (MDP/MDN) only after the other output's} -400 -430 0 0 0.20 0.20 {}
T {pull-up has turned on (ep/en delay into the nand), so GP and GN cross near AVDD and the two switches are never off together;} -400 -415 0 0 0.20 0.20 {}
T {the VLO..AVDD swing cuts C_GD feed-through (Van den Bosch et al., A 10-bit 1-GSample/s Nyquist Current-Steering CMOS} -400 -385 0 0 0.20 0.20 {}
T {D/A Converter, section D, The synchronization block). No static current: all stages are CMOS; in power-down VLO = AVSS.} -400 -370 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=DVDD}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=DVDD}
T {DVDD inverter: complement of D for the level shifter} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=DB}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=D}
C {lab_pin.sym} 320 0 0 1 {name=l17 lab=AVSS}
T {DVDD inverter pull-down} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MLN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=lsb}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=D}
C {lab_pin.sym} 620 0 0 1 {name=l21 lab=AVSS}
T {LS pull-down, gate only at DVDD: 32 uA/um at ss_cold, about 2x the PMOS at 3.6 V} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MLN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l22 lab=ls}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=DB}
C {lab_pin.sym} 920 0 0 1 {name=l25 lab=AVSS}
T {LS pull-down, mirror of MLN1} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MLP1 l=0.4u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=AVDD}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=lsb}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=ls}
C {lab_pin.sym} 1220 0 0 1 {name=l29 lab=AVDD}
T {LS cross-coupled PMOS: narrow, so the NMOS wins at ss_cold with AVDD 3.6 V} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MLP2 l=0.4u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l30 lab=AVDD}
C {lab_pin.sym} 1520 30 0 1 {name=l31 lab=ls}
C {lab_pin.sym} 1480 0 0 0 {name=l32 lab=lsb}
C {lab_pin.sym} 1520 0 0 1 {name=l33 lab=AVDD}
T {LS cross-coupled PMOS, mirror of MLP1} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MB1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=AVDD}
C {lab_pin.sym} 20 280 0 1 {name=l35 lab=ia}
C {lab_pin.sym} -20 250 0 0 {name=l36 lab=lsb}
C {lab_pin.sym} 20 250 0 1 {name=l37 lab=AVDD}
T {buffer ia = D: keeps the LS nodes lightly and equally loaded} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MB1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l38 lab=ia}
C {lab_pin.sym} 320 280 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 280 250 0 0 {name=l40 lab=lsb}
C {lab_pin.sym} 320 250 0 1 {name=l41 lab=AVSS}
T {buffer pull-down} 240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MB2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l42 lab=AVDD}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 580 250 0 0 {name=l44 lab=ls}
C {lab_pin.sym} 620 250 0 1 {name=l45 lab=AVDD}
T {buffer ib = not D} 540 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MB2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l46 lab=ib}
C {lab_pin.sym} 920 280 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 880 250 0 0 {name=l48 lab=ls}
C {lab_pin.sym} 920 250 0 1 {name=l49 lab=AVSS}
T {buffer pull-down} 840 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MT1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l50 lab=x}
C {lab_pin.sym} 1220 280 0 1 {name=l51 lab=ia}
C {lab_pin.sym} 1180 250 0 0 {name=l52 lab=CKB}
C {lab_pin.sym} 1220 250 0 1 {name=l53 lab=AVSS}
T {transmission gate: on while CK low (latch transparent)} 1140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MT1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l54 lab=x}
C {lab_pin.sym} 1520 280 0 1 {name=l55 lab=ia}
C {lab_pin.sym} 1480 250 0 0 {name=l56 lab=CK}
C {lab_pin.sym} 1520 250 0 1 {name=l57 lab=AVDD}
T {transmission gate PMOS (S=ia side)} 1440 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MT2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l58 lab=xb}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=ib}
C {lab_pin.sym} -20 500 0 0 {name=l60 lab=CKB}
C {lab_pin.sym} 20 500 0 1 {name=l61 lab=AVSS}
T {transmission gate of the complement} -60 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MT2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l62 lab=xb}
C {lab_pin.sym} 320 530 0 1 {name=l63 lab=ib}
C {lab_pin.sym} 280 500 0 0 {name=l64 lab=CK}
C {lab_pin.sym} 320 500 0 1 {name=l65 lab=AVDD}
T {transmission gate PMOS} 240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MK1P1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l66 lab=AVDD}
C {lab_pin.sym} 620 530 0 1 {name=l67 lab=k1p}
C {lab_pin.sym} 580 500 0 0 {name=l68 lab=xb}
C {lab_pin.sym} 620 500 0 1 {name=l69 lab=AVDD}
T {keeper xb->x, enabled while CK high (latch opaque): small, clock load} 540 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MK1P2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l70 lab=k1p}
C {lab_pin.sym} 920 530 0 1 {name=l71 lab=x}
C {lab_pin.sym} 880 500 0 0 {name=l72 lab=CKB}
C {lab_pin.sym} 920 500 0 1 {name=l73 lab=AVDD}
T {keeper clock PMOS} 840 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MK1N2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l74 lab=x}
C {lab_pin.sym} 1220 530 0 1 {name=l75 lab=k1n}
C {lab_pin.sym} 1180 500 0 0 {name=l76 lab=CK}
C {lab_pin.sym} 1220 500 0 1 {name=l77 lab=AVSS}
T {keeper clock NMOS} 1140 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MK1N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l78 lab=k1n}
C {lab_pin.sym} 1520 530 0 1 {name=l79 lab=AVSS}
C {lab_pin.sym} 1480 500 0 0 {name=l80 lab=xb}
C {lab_pin.sym} 1520 500 0 1 {name=l81 lab=AVSS}
T {keeper data NMOS} 1440 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MK2P1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l82 lab=AVDD}
C {lab_pin.sym} 20 780 0 1 {name=l83 lab=k2p}
C {lab_pin.sym} -20 750 0 0 {name=l84 lab=x}
C {lab_pin.sym} 20 750 0 1 {name=l85 lab=AVDD}
T {keeper x->xb} -60 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MK2P2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l86 lab=k2p}
C {lab_pin.sym} 320 780 0 1 {name=l87 lab=xb}
C {lab_pin.sym} 280 750 0 0 {name=l88 lab=CKB}
C {lab_pin.sym} 320 750 0 1 {name=l89 lab=AVDD}
T {keeper clock PMOS} 240 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MK2N2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l90 lab=xb}
C {lab_pin.sym} 620 780 0 1 {name=l91 lab=k2n}
C {lab_pin.sym} 580 750 0 0 {name=l92 lab=CK}
C {lab_pin.sym} 620 750 0 1 {name=l93 lab=AVSS}
T {keeper clock NMOS} 540 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MK2N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l94 lab=k2n}
C {lab_pin.sym} 920 780 0 1 {name=l95 lab=AVSS}
C {lab_pin.sym} 880 750 0 0 {name=l96 lab=x}
C {lab_pin.sym} 920 750 0 1 {name=l97 lab=AVSS}
T {keeper data NMOS} 840 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MAPP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l98 lab=AVDD}
C {lab_pin.sym} 1220 780 0 1 {name=l99 lab=ap}
C {lab_pin.sym} 1180 750 0 0 {name=l100 lab=x}
C {lab_pin.sym} 1220 750 0 1 {name=l101 lab=AVDD}
T {ap = not x: gate of the GP pull-up (active low), fast both ways} 1140 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=MAPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l102 lab=ap}
C {lab_pin.sym} 1520 780 0 1 {name=l103 lab=AVSS}
C {lab_pin.sym} 1480 750 0 0 {name=l104 lab=x}
C {lab_pin.sym} 1520 750 0 1 {name=l105 lab=AVSS}
T {ap pull-down} 1440 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MANP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l106 lab=AVDD}
C {lab_pin.sym} 20 1030 0 1 {name=l107 lab=an}
C {lab_pin.sym} -20 1000 0 0 {name=l108 lab=xb}
C {lab_pin.sym} 20 1000 0 1 {name=l109 lab=AVDD}
T {an = not xb: gate of the GN pull-up} -60 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MANN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l110 lab=an}
C {lab_pin.sym} 320 1030 0 1 {name=l111 lab=AVSS}
C {lab_pin.sym} 280 1000 0 0 {name=l112 lab=xb}
C {lab_pin.sym} 320 1000 0 1 {name=l113 lab=AVSS}
T {an pull-down} 240 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MEPP l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l114 lab=AVDD}
C {lab_pin.sym} 620 1030 0 1 {name=l115 lab=ep}
C {lab_pin.sym} 580 1000 0 0 {name=l116 lab=an}
C {lab_pin.sym} 620 1000 0 1 {name=l117 lab=AVDD}
T {ep = not an: weak, long PMOS makes its rise slow = delay of the GP pull-down turn-on} 540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MEPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l118 lab=ep}
C {lab_pin.sym} 920 1030 0 1 {name=l119 lab=AVSS}
C {lab_pin.sym} 880 1000 0 0 {name=l120 lab=an}
C {lab_pin.sym} 920 1000 0 1 {name=l121 lab=AVSS}
T {ep pull-down (its fall only releases, not timed)} 840 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MENP l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l122 lab=AVDD}
C {lab_pin.sym} 1220 1030 0 1 {name=l123 lab=en}
C {lab_pin.sym} 1180 1000 0 0 {name=l124 lab=ap}
C {lab_pin.sym} 1220 1000 0 1 {name=l125 lab=AVDD}
T {en = not ap: delay of the GN pull-down turn-on} 1140 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MENN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l126 lab=en}
C {lab_pin.sym} 1520 1030 0 1 {name=l127 lab=AVSS}
C {lab_pin.sym} 1480 1000 0 0 {name=l128 lab=ap}
C {lab_pin.sym} 1520 1000 0 1 {name=l129 lab=AVSS}
T {en pull-down} 1440 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MBP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l130 lab=AVDD}
C {lab_pin.sym} 20 1280 0 1 {name=l131 lab=bp}
C {lab_pin.sym} -20 1250 0 0 {name=l132 lab=ap}
C {lab_pin.sym} 20 1250 0 1 {name=l133 lab=AVDD}
T {bp = nand(ap, ep): GP pull-down gate; rises at once, falls only after GN has risen} -60 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1250 0 0 {name=MBP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l134 lab=AVDD}
C {lab_pin.sym} 320 1280 0 1 {name=l135 lab=bp}
C {lab_pin.sym} 280 1250 0 0 {name=l136 lab=ep}
C {lab_pin.sym} 320 1250 0 1 {name=l137 lab=AVDD}
T {nand PMOS} 240 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=MBN1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l138 lab=bp}
C {lab_pin.sym} 620 1280 0 1 {name=l139 lab=bpm}
C {lab_pin.sym} 580 1250 0 0 {name=l140 lab=ap}
C {lab_pin.sym} 620 1250 0 1 {name=l141 lab=AVSS}
T {nand series NMOS} 540 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MBN2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l142 lab=bpm}
C {lab_pin.sym} 920 1280 0 1 {name=l143 lab=AVSS}
C {lab_pin.sym} 880 1250 0 0 {name=l144 lab=ep}
C {lab_pin.sym} 920 1250 0 1 {name=l145 lab=AVSS}
T {nand series NMOS} 840 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1250 0 0 {name=MBP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l146 lab=AVDD}
C {lab_pin.sym} 1220 1280 0 1 {name=l147 lab=bn}
C {lab_pin.sym} 1180 1250 0 0 {name=l148 lab=an}
C {lab_pin.sym} 1220 1250 0 1 {name=l149 lab=AVDD}
T {bn = nand(an, en): GN pull-down gate} 1140 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1250 0 0 {name=MBP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l150 lab=AVDD}
C {lab_pin.sym} 1520 1280 0 1 {name=l151 lab=bn}
C {lab_pin.sym} 1480 1250 0 0 {name=l152 lab=en}
C {lab_pin.sym} 1520 1250 0 1 {name=l153 lab=AVDD}
T {nand PMOS} 1440 1295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MBN3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l154 lab=bn}
C {lab_pin.sym} 20 1530 0 1 {name=l155 lab=bnm}
C {lab_pin.sym} -20 1500 0 0 {name=l156 lab=an}
C {lab_pin.sym} 20 1500 0 1 {name=l157 lab=AVSS}
T {nand series NMOS} -60 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MBN4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l158 lab=bnm}
C {lab_pin.sym} 320 1530 0 1 {name=l159 lab=AVSS}
C {lab_pin.sym} 280 1500 0 0 {name=l160 lab=en}
C {lab_pin.sym} 320 1500 0 1 {name=l161 lab=AVSS}
T {nand series NMOS} 240 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MCPP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l162 lab=AVDD}
C {lab_pin.sym} 620 1530 0 1 {name=l163 lab=hp}
C {lab_pin.sym} 580 1500 0 0 {name=l164 lab=bp}
C {lab_pin.sym} 620 1500 0 1 {name=l165 lab=AVDD}
T {hp = not bp: gate of the isolbox helper, on with the GP pull-down} 540 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MCPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l166 lab=hp}
C {lab_pin.sym} 920 1530 0 1 {name=l167 lab=AVSS}
C {lab_pin.sym} 880 1500 0 0 {name=l168 lab=bp}
C {lab_pin.sym} 920 1500 0 1 {name=l169 lab=AVSS}
T {hp pull-down} 840 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MCNP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l170 lab=AVDD}
C {lab_pin.sym} 1220 1530 0 1 {name=l171 lab=hn}
C {lab_pin.sym} 1180 1500 0 0 {name=l172 lab=bn}
C {lab_pin.sym} 1220 1500 0 1 {name=l173 lab=AVDD}
T {hn = not bn} 1140 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1500 0 0 {name=MCNN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l174 lab=hn}
C {lab_pin.sym} 1520 1530 0 1 {name=l175 lab=AVSS}
C {lab_pin.sym} 1480 1500 0 0 {name=l176 lab=bn}
C {lab_pin.sym} 1520 1500 0 1 {name=l177 lab=AVSS}
T {hn pull-down} 1440 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MUP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l178 lab=AVDD}
C {lab_pin.sym} 20 1780 0 1 {name=l179 lab=GP}
C {lab_pin.sym} -20 1750 0 0 {name=l180 lab=ap}
C {lab_pin.sym} 20 1750 0 1 {name=l181 lab=AVDD}
T {GP pull-up: fast rise into the switch gate (about 30 fF)} -60 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1750 0 0 {name=MDP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1720 0 1 {name=l182 lab=GP}
C {lab_pin.sym} 320 1780 0 1 {name=l183 lab=VLO}
C {lab_pin.sym} 280 1750 0 0 {name=l184 lab=bp}
C {lab_pin.sym} 320 1750 0 1 {name=l185 lab=AVDD}
T {GP pull-down to VLO (R1): PMOS, gate to AVSS, |VGS| = AVDD at the start of the fall} 240 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1750 0 0 {name=MHP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l186 lab=GP}
C {lab_pin.sym} 620 1780 0 1 {name=l187 lab=VLO}
C {lab_pin.sym} 580 1750 0 0 {name=l188 lab=hp}
C {lab_pin.sym} 620 1750 0 1 {name=l189 lab=VLO}
T {isolbox NMOS, p-well on VLO (VSB = 0): finishes the fall, parks GP at AVSS when VLO is parked; L = 1 um for the lowest VTH (R1 at ss_cold)} 540 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1750 0 0 {name=MUN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l190 lab=AVDD}
C {lab_pin.sym} 920 1780 0 1 {name=l191 lab=GN}
C {lab_pin.sym} 880 1750 0 0 {name=l192 lab=an}
C {lab_pin.sym} 920 1750 0 1 {name=l193 lab=AVDD}
T {GN pull-up} 840 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1750 0 0 {name=MDN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l194 lab=GN}
C {lab_pin.sym} 1220 1780 0 1 {name=l195 lab=VLO}
C {lab_pin.sym} 1180 1750 0 0 {name=l196 lab=bn}
C {lab_pin.sym} 1220 1750 0 1 {name=l197 lab=AVDD}
T {GN pull-down to VLO (R1), PMOS} 1140 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1750 0 0 {name=MHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l198 lab=GN}
C {lab_pin.sym} 1520 1780 0 1 {name=l199 lab=VLO}
C {lab_pin.sym} 1480 1750 0 0 {name=l200 lab=hn}
C {lab_pin.sym} 1520 1750 0 1 {name=l201 lab=VLO}
T {isolbox NMOS helper of GN} 1440 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 2000 0 0 0 {name=D1 model=isolbox l=4u w=6u spiceprefix=X}
C {lab_pin.sym} 2000 -60 0 1 {name=l202 lab=VLO}
C {lab_pin.sym} 2000 0 0 1 {name=l203 lab=AVDD}
C {lab_pin.sym} 2000 60 0 1 {name=l204 lab=AVSS}
T {isolbox of MHP/MHN: p-well VLO, n-ring AVDD, substrate AVSS} 1940 80 0 0 0.15 0.15 {}
