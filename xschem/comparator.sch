v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Allstot hysteretic comparator} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 120 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W 40u ng 8: weak inversion, small drains} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MI2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 360 30 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {matches MI1} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=ML1 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 700 30 0 1 {name=l10 lab=X}
C {lab_pin.sym} 660 0 0 0 {name=l11 lab=X}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VDD}
T {W 1.6u: small swing node cap} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=ML2 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 1000 0 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=VDD}
T {W 1.6u: small swing node cap} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MH1 l=0.45u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {2 x diode: about 30 mV hysteresis} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 260 0 0 {name=MH2 l=0.45u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 360 290 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 320 260 0 0 {name=l23 lab=X}
C {lab_pin.sym} 360 260 0 1 {name=l24 lab=VDD}
T {2 x diode: about 30 mV hysteresis} 380 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 260 0 0 {name=MT1 l=4u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 700 290 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 660 260 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} 700 260 0 1 {name=l28 lab=VSS}
T {12 x MN1: 34 uA tail at tt} 720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 260 0 0 {name=MB1 l=2.6u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1040 290 0 1 {name=l30 lab=BOOST}
C {lab_pin.sym} 1000 260 0 0 {name=l31 lab=PBIAS}
C {lab_pin.sym} 1040 260 0 1 {name=l32 lab=VDD}
T {8 DAC unit sources (12u/2.6u each): 8 x IBIAS} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MB2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=BOOST}
C {lab_pin.sym} 20 550 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l35 lab=BOOST}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
T {boost diode: 80 uA in the fast range} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 520 0 0 {name=MB3 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 360 550 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 320 520 0 0 {name=l39 lab=BOOST}
C {lab_pin.sym} 360 520 0 1 {name=l40 lab=VSS}
T {1:1 boost into the tail} 380 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 520 0 0 {name=MO1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 700 550 0 1 {name=l42 lab=OA}
C {lab_pin.sym} 660 520 0 0 {name=l43 lab=X}
C {lab_pin.sym} 700 520 0 1 {name=l44 lab=VDD}
T {4 x MO2: OB falls early} 720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 520 0 0 {name=MO2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1040 550 0 1 {name=l46 lab=OB}
C {lab_pin.sym} 1000 520 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1040 520 0 1 {name=l48 lab=VDD}
T {copies the INN side} 1060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=OA}
C {lab_pin.sym} 20 810 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l51 lab=OA}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
T {output mirror diode} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 780 0 0 {name=MO4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l53 lab=OB}
C {lab_pin.sym} 360 810 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 320 780 0 0 {name=l55 lab=OA}
C {lab_pin.sym} 360 780 0 1 {name=l56 lab=VSS}
T {3 x MO3: OB falls early} 380 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 780 0 0 {name=MV1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 700 810 0 1 {name=l58 lab=OUT}
C {lab_pin.sym} 660 780 0 0 {name=l59 lab=OB}
C {lab_pin.sym} 700 780 0 1 {name=l60 lab=VDD}
T {drives one gate, 10 fF} 720 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 780 0 0 {name=MV2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 1040 810 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1000 780 0 0 {name=l63 lab=OB}
C {lab_pin.sym} 1040 780 0 1 {name=l64 lab=VSS}
T {drives one gate, 10 fF} 1060 820 0 0 0.2 0.2 {}
