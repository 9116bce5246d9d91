v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PBIAS}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSTART}
C {opin.sym} -400 40 0 0 {name=p3 lab=VCASC}
C {opin.sym} -400 60 0 0 {name=p4 lab=VOFF}
C {ipin.sym} -400 80 0 0 {name=p5 lab=D0}
C {ipin.sym} -400 100 0 0 {name=p6 lab=D1}
C {ipin.sym} -400 120 0 0 {name=p7 lab=D2}
C {ipin.sym} -400 140 0 0 {name=p8 lab=D3}
C {ipin.sym} -400 160 0 0 {name=p9 lab=D4}
C {ipin.sym} -400 180 0 0 {name=p10 lab=D5}
C {ipin.sym} -400 200 0 0 {name=p11 lab=D6}
C {opin.sym} -400 220 0 0 {name=p12 lab=GR0}
C {opin.sym} -400 240 0 0 {name=p13 lab=GR1}
C {opin.sym} -400 260 0 0 {name=p14 lab=GR2}
C {opin.sym} -400 280 0 0 {name=p15 lab=GR3}
C {opin.sym} -400 300 0 0 {name=p16 lab=GR4}
C {opin.sym} -400 320 0 0 {name=p17 lab=GR5}
C {opin.sym} -400 340 0 0 {name=p18 lab=GR6}
C {opin.sym} -400 360 0 0 {name=p19 lab=GS0}
C {opin.sym} -400 380 0 0 {name=p20 lab=GS1}
C {opin.sym} -400 400 0 0 {name=p21 lab=GS2}
C {opin.sym} -400 420 0 0 {name=p22 lab=GS3}
C {opin.sym} -400 440 0 0 {name=p23 lab=GS4}
C {opin.sym} -400 460 0 0 {name=p24 lab=GS5}
C {opin.sym} -400 480 0 0 {name=p25 lab=GS6}
C {iopin.sym} -400 500 0 0 {name=p26 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2.6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {unit source copy into the NMOS mirror} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {W 2u L 4u: mirror stays in weak inversion to 10 uA, long for matching} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=2.6u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
T {W 3u: unit source at high density, sets VDD - VCASC} 500 45 0 0 0.2 0.2 {}
T {so the source drain sits 0.5 V below VDD at 10 uA, 3.0 V} 500 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M4 l=0.45u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=N1}
T {follower replica W 24u: same density and own well as M6, cancels its Vsg} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VG}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {unit current sink for the replica stack} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M6 l=0.45u w=96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VCASC}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VCASC}
T {follower ng 4: sinks the gate charge dumped on VCASC at a code change} 1280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=VSS}
T {cmim 50u square: holds the follower gate when VCASC is kicked through Cgs of M6} -20 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M7 l=2.6u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=PBIAS}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=VCASC}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=VDD}
T {follower load: 4 unit currents, sets the follower's small-signal settling} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=M8 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=T2}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=T2}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=VDD}
T {divider of three equal diodes, each in its own well,} 500 245 0 0 0.2 0.2 {}
T {puts VF a third of the way from VSTART to VDD} 500 265 0 0 0.2 0.2 {}
T {L 5u: 10 nA at ss_cold, 3.0 V to 320 nA at ff_cold, 3.6 V,} 500 285 0 0 0.2 0.2 {}
T {brings VF down from VDD to its level in about 7 us at tt} 500 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=M9 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l35 lab=T2}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=VF}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=VF}
C {lab_pin.sym} 800 200 0 1 {name=l38 lab=T2}
T {divider} 760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M10 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l39 lab=VF}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=VSTART}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=VSTART}
C {lab_pin.sym} 1060 200 0 1 {name=l42 lab=VF}
T {divider} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=M11 l=0.45u w=96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l43 lab=VCASC}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=VF}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l46 lab=VCASC}
T {second follower: whichever gate is lower sets VCASC,} 1280 245 0 0 0.2 0.2 {}
T {so VF caps the source drains near 2.1 V at 3.6 V in the slow range} 1280 265 0 0 0.2 0.2 {}
T {while the VDD path rules in the fast range at 3.0 V} 1280 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=PBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=VOFF}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=VDD}
T {small copy of the unit source for the off level: 2u x 1u keeps its} -20 445 0 0 0.2 0.2 {}
T {gate charge off PBIAS when VOFF sags at a code change} -20 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=M13 l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l51 lab=VOFF}
C {lab_pin.sym} 240 400 0 0 {name=l52 lab=XO}
C {lab_pin.sym} 280 430 0 1 {name=l53 lab=XO}
C {lab_pin.sym} 280 400 0 1 {name=l54 lab=VOFF}
T {W 0.5u L 5u: 40x lower density than a cascode,} 240 445 0 0 0.2 0.2 {}
T {puts VOFF 0.3 V or more above the source drain at 1 nA} 240 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=M14 l=0.45u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l55 lab=XO}
C {lab_pin.sym} 500 400 0 0 {name=l56 lab=VCASC}
C {lab_pin.sym} 540 430 0 1 {name=l57 lab=VCASC}
C {lab_pin.sym} 540 400 0 1 {name=l58 lab=XO}
T {cascode replica: XO copies the source drain of a unit} 500 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=C2 model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l59 lab=VOFF}
C {lab_pin.sym} 780 430 0 1 {name=l60 lab=VDD}
T {cmim 100u square, over the current DAC array: supplies the gate and track charge of 127 turn-offs} 760 445 0 0 0.2 0.2 {}
T {with a sag near 0.1 V} 760 465 0 0 0.2 0.2 {}
T {bottom plate on VDD so VOFF starts high at power-up, because M12 alone} 760 485 0 0 0.2 0.2 {}
T {charges it at a fraction of a unit current while the VSTART side takes the unit currents} 760 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=D0}
C {lab_pin.sym} 1060 430 0 1 {name=l63 lab=DB0}
C {lab_pin.sym} 1060 400 0 1 {name=l64 lab=VDD}
T {inverter for the complement} 1020 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l65 lab=DB0}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=D0}
C {lab_pin.sym} 1320 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l68 lab=VSS}
T {inverter for the complement} 1280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=VOFF}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=D0}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=GR0}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 600 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l73 lab=GR0}
C {lab_pin.sym} 240 600 0 0 {name=l74 lab=DB0}
C {lab_pin.sym} 280 630 0 1 {name=l75 lab=VCASC}
C {lab_pin.sym} 280 600 0 1 {name=l76 lab=VDD}
T {PMOS pass to VCASC} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=M19 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l77 lab=VOFF}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=DB0}
C {lab_pin.sym} 540 630 0 1 {name=l79 lab=GS0}
C {lab_pin.sym} 540 600 0 1 {name=l80 lab=VDD}
T {weak pull-up to VOFF} 500 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l81 lab=GS0}
C {lab_pin.sym} 760 600 0 0 {name=l82 lab=D0}
C {lab_pin.sym} 800 630 0 1 {name=l83 lab=VCASC}
C {lab_pin.sym} 800 600 0 1 {name=l84 lab=VDD}
T {PMOS pass to VCASC} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=D1}
C {lab_pin.sym} 1060 630 0 1 {name=l87 lab=DB1}
C {lab_pin.sym} 1060 600 0 1 {name=l88 lab=VDD}
T {inverter for the complement} 1020 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l89 lab=DB1}
C {lab_pin.sym} 1280 600 0 0 {name=l90 lab=D1}
C {lab_pin.sym} 1320 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l92 lab=VSS}
T {inverter for the complement} 1280 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M23 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l93 lab=VOFF}
C {lab_pin.sym} -20 800 0 0 {name=l94 lab=D1}
C {lab_pin.sym} 20 830 0 1 {name=l95 lab=GR1}
C {lab_pin.sym} 20 800 0 1 {name=l96 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 800 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l97 lab=GR1}
C {lab_pin.sym} 240 800 0 0 {name=l98 lab=DB1}
C {lab_pin.sym} 280 830 0 1 {name=l99 lab=VCASC}
C {lab_pin.sym} 280 800 0 1 {name=l100 lab=VDD}
T {PMOS pass to VCASC} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=M25 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l101 lab=VOFF}
C {lab_pin.sym} 500 800 0 0 {name=l102 lab=DB1}
C {lab_pin.sym} 540 830 0 1 {name=l103 lab=GS1}
C {lab_pin.sym} 540 800 0 1 {name=l104 lab=VDD}
T {weak pull-up to VOFF} 500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l105 lab=GS1}
C {lab_pin.sym} 760 800 0 0 {name=l106 lab=D1}
C {lab_pin.sym} 800 830 0 1 {name=l107 lab=VCASC}
C {lab_pin.sym} 800 800 0 1 {name=l108 lab=VDD}
T {PMOS pass to VCASC} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l110 lab=D2}
C {lab_pin.sym} 1060 830 0 1 {name=l111 lab=DB2}
C {lab_pin.sym} 1060 800 0 1 {name=l112 lab=VDD}
T {inverter for the complement} 1020 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l113 lab=DB2}
C {lab_pin.sym} 1280 800 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 1320 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l116 lab=VSS}
T {inverter for the complement} 1280 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M29 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l117 lab=VOFF}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=D2}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=GR2}
C {lab_pin.sym} 20 1000 0 1 {name=l120 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l121 lab=GR2}
C {lab_pin.sym} 240 1000 0 0 {name=l122 lab=DB2}
C {lab_pin.sym} 280 1030 0 1 {name=l123 lab=VCASC}
C {lab_pin.sym} 280 1000 0 1 {name=l124 lab=VDD}
T {PMOS pass to VCASC} 240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=M31 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l125 lab=VOFF}
C {lab_pin.sym} 500 1000 0 0 {name=l126 lab=DB2}
C {lab_pin.sym} 540 1030 0 1 {name=l127 lab=GS2}
C {lab_pin.sym} 540 1000 0 1 {name=l128 lab=VDD}
T {weak pull-up to VOFF} 500 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l129 lab=GS2}
C {lab_pin.sym} 760 1000 0 0 {name=l130 lab=D2}
C {lab_pin.sym} 800 1030 0 1 {name=l131 lab=VCASC}
C {lab_pin.sym} 800 1000 0 1 {name=l132 lab=VDD}
T {PMOS pass to VCASC} 760 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l134 lab=D3}
C {lab_pin.sym} 1060 1030 0 1 {name=l135 lab=DB3}
C {lab_pin.sym} 1060 1000 0 1 {name=l136 lab=VDD}
T {inverter for the complement} 1020 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1000 0 0 {name=M34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l137 lab=DB3}
C {lab_pin.sym} 1280 1000 0 0 {name=l138 lab=D3}
C {lab_pin.sym} 1320 1030 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1320 1000 0 1 {name=l140 lab=VSS}
T {inverter for the complement} 1280 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M35 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l141 lab=VOFF}
C {lab_pin.sym} -20 1200 0 0 {name=l142 lab=D3}
C {lab_pin.sym} 20 1230 0 1 {name=l143 lab=GR3}
C {lab_pin.sym} 20 1200 0 1 {name=l144 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=M36 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l145 lab=GR3}
C {lab_pin.sym} 240 1200 0 0 {name=l146 lab=DB3}
C {lab_pin.sym} 280 1230 0 1 {name=l147 lab=VCASC}
C {lab_pin.sym} 280 1200 0 1 {name=l148 lab=VDD}
T {PMOS pass to VCASC} 240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=M37 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l149 lab=VOFF}
C {lab_pin.sym} 500 1200 0 0 {name=l150 lab=DB3}
C {lab_pin.sym} 540 1230 0 1 {name=l151 lab=GS3}
C {lab_pin.sym} 540 1200 0 1 {name=l152 lab=VDD}
T {weak pull-up to VOFF} 500 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=M38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l153 lab=GS3}
C {lab_pin.sym} 760 1200 0 0 {name=l154 lab=D3}
C {lab_pin.sym} 800 1230 0 1 {name=l155 lab=VCASC}
C {lab_pin.sym} 800 1200 0 1 {name=l156 lab=VDD}
T {PMOS pass to VCASC} 760 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l158 lab=D4}
C {lab_pin.sym} 1060 1230 0 1 {name=l159 lab=DB4}
C {lab_pin.sym} 1060 1200 0 1 {name=l160 lab=VDD}
T {inverter for the complement} 1020 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=M40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l161 lab=DB4}
C {lab_pin.sym} 1280 1200 0 0 {name=l162 lab=D4}
C {lab_pin.sym} 1320 1230 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1320 1200 0 1 {name=l164 lab=VSS}
T {inverter for the complement} 1280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M41 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l165 lab=VOFF}
C {lab_pin.sym} -20 1400 0 0 {name=l166 lab=D4}
C {lab_pin.sym} 20 1430 0 1 {name=l167 lab=GR4}
C {lab_pin.sym} 20 1400 0 1 {name=l168 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1400 0 0 {name=M42 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l169 lab=GR4}
C {lab_pin.sym} 240 1400 0 0 {name=l170 lab=DB4}
C {lab_pin.sym} 280 1430 0 1 {name=l171 lab=VCASC}
C {lab_pin.sym} 280 1400 0 1 {name=l172 lab=VDD}
T {PMOS pass to VCASC} 240 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1400 0 0 {name=M43 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l173 lab=VOFF}
C {lab_pin.sym} 500 1400 0 0 {name=l174 lab=DB4}
C {lab_pin.sym} 540 1430 0 1 {name=l175 lab=GS4}
C {lab_pin.sym} 540 1400 0 1 {name=l176 lab=VDD}
T {weak pull-up to VOFF} 500 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1400 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l177 lab=GS4}
C {lab_pin.sym} 760 1400 0 0 {name=l178 lab=D4}
C {lab_pin.sym} 800 1430 0 1 {name=l179 lab=VCASC}
C {lab_pin.sym} 800 1400 0 1 {name=l180 lab=VDD}
T {PMOS pass to VCASC} 760 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1400 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1020 1400 0 0 {name=l182 lab=D5}
C {lab_pin.sym} 1060 1430 0 1 {name=l183 lab=DB5}
C {lab_pin.sym} 1060 1400 0 1 {name=l184 lab=VDD}
T {inverter for the complement} 1020 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=M46 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l185 lab=DB5}
C {lab_pin.sym} 1280 1400 0 0 {name=l186 lab=D5}
C {lab_pin.sym} 1320 1430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {name=l188 lab=VSS}
T {inverter for the complement} 1280 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M47 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l189 lab=VOFF}
C {lab_pin.sym} -20 1600 0 0 {name=l190 lab=D5}
C {lab_pin.sym} 20 1630 0 1 {name=l191 lab=GR5}
C {lab_pin.sym} 20 1600 0 1 {name=l192 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=M48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l193 lab=GR5}
C {lab_pin.sym} 240 1600 0 0 {name=l194 lab=DB5}
C {lab_pin.sym} 280 1630 0 1 {name=l195 lab=VCASC}
C {lab_pin.sym} 280 1600 0 1 {name=l196 lab=VDD}
T {PMOS pass to VCASC} 240 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=M49 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l197 lab=VOFF}
C {lab_pin.sym} 500 1600 0 0 {name=l198 lab=DB5}
C {lab_pin.sym} 540 1630 0 1 {name=l199 lab=GS5}
C {lab_pin.sym} 540 1600 0 1 {name=l200 lab=VDD}
T {weak pull-up to VOFF} 500 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=M50 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l201 lab=GS5}
C {lab_pin.sym} 760 1600 0 0 {name=l202 lab=D5}
C {lab_pin.sym} 800 1630 0 1 {name=l203 lab=VCASC}
C {lab_pin.sym} 800 1600 0 1 {name=l204 lab=VDD}
T {PMOS pass to VCASC} 760 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1020 1600 0 0 {name=l206 lab=D6}
C {lab_pin.sym} 1060 1630 0 1 {name=l207 lab=DB6}
C {lab_pin.sym} 1060 1600 0 1 {name=l208 lab=VDD}
T {inverter for the complement} 1020 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=M52 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l209 lab=DB6}
C {lab_pin.sym} 1280 1600 0 0 {name=l210 lab=D6}
C {lab_pin.sym} 1320 1630 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l212 lab=VSS}
T {inverter for the complement} 1280 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M53 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l213 lab=VOFF}
C {lab_pin.sym} -20 1800 0 0 {name=l214 lab=D6}
C {lab_pin.sym} 20 1830 0 1 {name=l215 lab=GR6}
C {lab_pin.sym} 20 1800 0 1 {name=l216 lab=VDD}
T {weak pull-up to VOFF: turn-off slower than turn-on} -20 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1800 0 0 {name=M54 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l217 lab=GR6}
C {lab_pin.sym} 240 1800 0 0 {name=l218 lab=DB6}
C {lab_pin.sym} 280 1830 0 1 {name=l219 lab=VCASC}
C {lab_pin.sym} 280 1800 0 1 {name=l220 lab=VDD}
T {PMOS pass to VCASC} 240 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1800 0 0 {name=M55 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l221 lab=VOFF}
C {lab_pin.sym} 500 1800 0 0 {name=l222 lab=DB6}
C {lab_pin.sym} 540 1830 0 1 {name=l223 lab=GS6}
C {lab_pin.sym} 540 1800 0 1 {name=l224 lab=VDD}
T {weak pull-up to VOFF} 500 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1800 0 0 {name=M56 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l225 lab=GS6}
C {lab_pin.sym} 760 1800 0 0 {name=l226 lab=D6}
C {lab_pin.sym} 800 1830 0 1 {name=l227 lab=VCASC}
C {lab_pin.sym} 800 1800 0 1 {name=l228 lab=VDD}
T {PMOS pass to VCASC} 760 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 200 0 0 {name=C3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l229 lab=VF}
C {lab_pin.sym} 1560 230 0 1 {name=l230 lab=VDD}
T {cmim 30u square: holds VF when VCASC is kicked through Cgs of M11} 1540 245 0 0 0.2 0.2 {}
T {bottom plate on VDD so VF starts above its level at power-up, because a VCASC} 1540 265 0 0 0.2 0.2 {}
T {rising from below lifts every source drain and pulls PBIAS up through Cgd} 1540 285 0 0 0.2 0.2 {}
C {iopin.sym} -400 540 0 0 {name=p28 lab=N1}
C {iopin.sym} -400 560 0 0 {name=p29 lab=T2}
C {iopin.sym} -400 580 0 0 {name=p30 lab=VF}
C {iopin.sym} -400 600 0 0 {name=p31 lab=XO}
T {wells on their own sources: N1, T2, VF and XO are ports so that the level above gives each well its substrate junction} -400 620 0 0 0.2 0.2 {}
