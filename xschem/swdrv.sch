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
C {iopin.sym} -400 -290 0 0 {name=p10 lab=DVSS}
C {iopin.sym} -400 -270 0 0 {name=p4 lab=VLO}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=CK}
C {ipin.sym} -400 -230 0 0 {name=p6 lab=CKB}
C {ipin.sym} -400 -210 0 0 {name=p7 lab=D}
C {opin.sym} -400 -190 0 0 {name=p8 lab=GP}
C {opin.sym} -400 -170 0 0 {name=p9 lab=GN}
T {D high: GP high (switch to IOP on), GN low. Latch transparent while CK is low, so every cell switches on CLK's falling edge.} -400 -455 0 0 0.20 0.20 {}
T {Level shifter (unclocked) settles while the latch is opaque; the latch is a cross-coupled inverter pair written by two} -400 -440 0 0 0.20 0.20 {}
T {NMOS stacks (ls or lsb in series with one tail on CKB). Its falling side is fast (stack), its rising side follows.} -400 -425 0 0 0.20 0.20 {}
T {Each pull-up (MUP, MUN) is driven by a latch node directly, each pull-down (MDP, MDN) through an inverter from the other} -400 -410 0 0 0.20 0.20 {}
T {latch node, which moves only after the pull-up of the other output has turned on: GP/GN cross near AVDD (break-before-make).} -400 -395 0 0 0.20 0.20 {}
T {The VLO..AVDD swing cuts C_GD feed-through (Van den Bosch et al., A 10-bit 1-GSample/s Nyquist Current-Steering CMOS} -400 -380 0 0 0.20 0.20 {}
T {D/A Converter, section D, The synchronization block). No static current: every stage is CMOS or a ratioed stage whose} -400 -365 0 0 0.20 0.20 {}
T {fight ends when it flips; in power-down VLO = AVSS and the pull-downs leave GP/GN at about one PMOS threshold (gates only).} -400 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=DVDD}
T {DVDD inverter: complement of D for the level shifter} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=DVSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=D}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=AVSS}
T {DVDD inverter pull-down: source on DVSS so the logic's switching current stays off the array ground;} 240 45 0 0 0.15 0.15 {}
T {body on AVSS, the common substrate (no isolated well for a 50 mV offset)} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MLN1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=lsb}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=AVSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=D}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=AVSS}
T {LS pull-down, gate only at DVDD: 8u, because the drawn wiring on ls and lsb slowed the flip at ss, 85 C, DVDD 1.08 V by 0.37 ns (latches' window)} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MLN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ls}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=AVSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=AVSS}
T {LS pull-down, mirror of MLN1} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MLP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=lsb}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=ls}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=AVDD}
T {LS cross-coupled PMOS: 0.5u raises ls and lsb sooner once the other side falls; 16x weaker than the NMOS, so the NMOS wins at ss_cold with AVDD 3.6 V} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MLP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=ls}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=lsb}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=AVDD}
T {LS cross-coupled PMOS, mirror of MLP1} 1440 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MSA l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 20 280 0 1 {name=l26 lab=t}
C {lab_pin.sym} -20 250 0 0 {name=l27 lab=ls}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=AVSS}
T {write stack: ls high pulls qb low; full-swing gate, 3u in series with the 6u tail beats the 1.5u latch PMOS (flips in the drv bench at ss_cold with AVDD 3.6 V)} -60 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MSB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=q}
C {lab_pin.sym} 320 280 0 1 {name=l30 lab=t}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=lsb}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=AVSS}
T {write stack: lsb high pulls q low} 240 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MCK l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=t}
C {lab_pin.sym} 620 280 0 1 {name=l34 lab=AVSS}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=CKB}
C {lab_pin.sym} 620 250 0 1 {name=l36 lab=AVSS}
T {shared clock tail: on while CK is low (transparent); one of ls/lsb is high at a time} 540 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MQP1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 920 280 0 1 {name=l38 lab=q}
C {lab_pin.sym} 880 250 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=AVDD}
T {latch PMOS: raises q once qb falls; sized against the write stack at ss_cold 3.6 V} 840 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MQP2 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1220 280 0 1 {name=l42 lab=qb}
C {lab_pin.sym} 1180 250 0 0 {name=l43 lab=q}
C {lab_pin.sym} 1220 250 0 1 {name=l44 lab=AVDD}
T {latch PMOS, mirror of MQP1} 1140 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MQN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1520 280 0 1 {name=l46 lab=AVSS}
C {lab_pin.sym} 1480 250 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 1520 250 0 1 {name=l48 lab=AVSS}
T {latch NMOS: holds the low side while CK is high (no floating node); small, it only fights the rising side} 1440 295 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MQN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=qb}
C {lab_pin.sym} 20 530 0 1 {name=l50 lab=AVSS}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=q}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=AVSS}
T {latch NMOS, mirror of MQN1} -60 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MBPP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 320 530 0 1 {name=l54 lab=bp}
C {lab_pin.sym} 280 500 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=AVDD}
T {bp = not qb: GP pull-down gate; rises as soon as qb falls (pull-down off with the pull-up on)} 240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MBPN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=bp}
C {lab_pin.sym} 620 530 0 1 {name=l58 lab=AVSS}
C {lab_pin.sym} 580 500 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=AVSS}
T {bp fall only after qb has risen, i.e. after q fell and GN's pull-up turned on: sets the crossing} 540 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MBNP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=AVDD}
C {lab_pin.sym} 920 530 0 1 {name=l62 lab=bn}
C {lab_pin.sym} 880 500 0 0 {name=l63 lab=q}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=AVDD}
T {bn = not q: GN pull-down gate} 840 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MBNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=bn}
C {lab_pin.sym} 1220 530 0 1 {name=l66 lab=AVSS}
C {lab_pin.sym} 1180 500 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=AVSS}
T {bn pull-down, mirror of MBPN} 1140 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MUP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 1520 530 0 1 {name=l70 lab=GP}
C {lab_pin.sym} 1480 500 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=AVDD}
T {GP pull-up, gate on the latch node qb: fast rise into the switch gate (about 30 fF)} 1440 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MUN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} 20 780 0 1 {name=l74 lab=GN}
C {lab_pin.sym} -20 750 0 0 {name=l75 lab=q}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=AVDD}
T {GN pull-up, gate on q} -60 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MDP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l77 lab=GP}
C {lab_pin.sym} 320 780 0 1 {name=l78 lab=VLO}
C {lab_pin.sym} 280 750 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 320 750 0 1 {name=l80 lab=AVDD}
T {GP pull-down to VLO (R1): PMOS, gate to AVSS, |VGS| >= VLO > 1.8 V all the way down to VLO} 240 795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MDN l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l81 lab=GN}
C {lab_pin.sym} 620 780 0 1 {name=l82 lab=VLO}
C {lab_pin.sym} 580 750 0 0 {name=l83 lab=bn}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=AVDD}
T {GN pull-down to VLO (R1), mirror of MDP} 540 795 0 0 0.15 0.15 {}
