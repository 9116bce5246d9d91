v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SETB}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RESET}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IDAC0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IDAC1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=IDAC2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IDAC3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IDAC4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IDAC5}
C {ipin.sym} -400 320 0 0 {name=p9 lab=IDAC6}
C {opin.sym} -400 360 0 0 {name=p10 lab=RUN}
C {opin.sym} -400 400 0 0 {name=p11 lab=PRE}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MZ1N0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=zero_low}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IDAC0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {static code path: minimum} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MZ1N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=zero_low}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IDAC1}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MZ1N2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=zero_low}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=IDAC2}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MZ1N3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=zero_low}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=IDAC3}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MZ1P0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=z1_p0}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=IDAC0}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MZ1P1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=z1_p1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=IDAC1}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=z1_p0}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MZ1P2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=z1_p2}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=IDAC2}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=z1_p1}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 220 0 0 {name=MZ1P3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 250 0 1 {name=l29 lab=zero_low}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=IDAC3}
C {lab_pin.sym} 340 190 0 1 {name=l31 lab=z1_p2}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 220 0 0 {name=MZ2N0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=zero_high}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=IDAC4}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 220 0 0 {name=MZ2N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=zero_high}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=IDAC5}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=MZ2N2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=zero_high}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=IDAC6}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 220 0 0 {name=MZ2P0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l45 lab=z2_p0}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=IDAC4}
C {lab_pin.sym} 1620 190 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MZ2P1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=z2_p1}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=IDAC5}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=z2_p0}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 440 0 0 {name=MZ2P2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l53 lab=zero_high}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=IDAC6}
C {lab_pin.sym} 340 410 0 1 {name=l55 lab=z2_p1}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 440 0 0 {name=MZ3N0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=z3_n0}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=zero_low}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 440 0 0 {name=MZ3N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=zerob}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=zero_high}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=z3_n0}
C {lab_pin.sym} 980 440 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 440 0 0 {name=MZ3P0 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=l65 lab=zerob}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=zero_low}
C {lab_pin.sym} 1300 410 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1300 440 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 440 0 0 {name=MZ3P1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l69 lab=zerob}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=zero_high}
C {lab_pin.sym} 1620 410 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1620 440 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MZ4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=zero}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=zerob}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 660 0 0 {name=MZ4P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l77 lab=zero}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=zerob}
C {lab_pin.sym} 340 630 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 340 660 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 660 0 0 {name=MS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=set}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=SETB}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 660 660 0 1 {name=l84 lab=VSS}
T {arm path only: small} 700 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=MS1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l85 lab=set}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=SETB}
C {lab_pin.sym} 980 630 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 980 660 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 660 0 0 {name=MS2N0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=set_gated}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=zero}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l92 lab=VSS}
T {set path: 3 series PMOS, wide} 1340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 660 0 0 {name=MS2N1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=set_gated}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=armb}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 660 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MS2N2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=set_gated}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=SETB}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 880 0 0 {name=MS2P0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 1 {name=l101 lab=s2_p0}
C {lab_pin.sym} 300 880 0 0 {name=l102 lab=zero}
C {lab_pin.sym} 340 850 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 340 880 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 880 0 0 {name=MS2P1 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 910 0 1 {name=l105 lab=s2_p1}
C {lab_pin.sym} 620 880 0 0 {name=l106 lab=armb}
C {lab_pin.sym} 660 850 0 1 {name=l107 lab=s2_p0}
C {lab_pin.sym} 660 880 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 880 0 0 {name=MS2P2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 910 0 1 {name=l109 lab=set_gated}
C {lab_pin.sym} 940 880 0 0 {name=l110 lab=SETB}
C {lab_pin.sym} 980 850 0 1 {name=l111 lab=s2_p1}
C {lab_pin.sym} 980 880 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 880 0 0 {name=MQ1N0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l113 lab=pre_int}
C {lab_pin.sym} 1260 880 0 0 {name=l114 lab=set_gated}
C {lab_pin.sym} 1300 910 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1300 880 0 1 {name=l116 lab=VSS}
T {pre_int = NOR(set, run)} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 880 0 0 {name=MQ1N1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l117 lab=pre_int}
C {lab_pin.sym} 1580 880 0 0 {name=l118 lab=RUN}
C {lab_pin.sym} 1620 910 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 880 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MQ1P0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l121 lab=q1_p0}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=set_gated}
C {lab_pin.sym} 20 1070 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1100 0 0 {name=MQ1P1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 1 {name=l125 lab=pre_int}
C {lab_pin.sym} 300 1100 0 0 {name=l126 lab=RUN}
C {lab_pin.sym} 340 1070 0 1 {name=l127 lab=q1_p0}
C {lab_pin.sym} 340 1100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1100 0 0 {name=MQ2N0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l129 lab=RUN}
C {lab_pin.sym} 620 1100 0 0 {name=l130 lab=zero}
C {lab_pin.sym} 660 1130 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 660 1100 0 1 {name=l132 lab=VSS}
T {drives driver, delay and NOR: reset fast} 700 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1100 0 0 {name=MQ2N1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l133 lab=RUN}
C {lab_pin.sym} 940 1100 0 0 {name=l134 lab=RESET}
C {lab_pin.sym} 980 1130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 980 1100 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1100 0 0 {name=MQ2N2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l137 lab=RUN}
C {lab_pin.sym} 1260 1100 0 0 {name=l138 lab=pre_int}
C {lab_pin.sym} 1300 1130 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1300 1100 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1100 0 0 {name=MQ2P0 l=0.4u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l141 lab=q2_p0}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 lab=zero}
C {lab_pin.sym} 1620 1070 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 1620 1100 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MQ2P1 l=0.4u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l145 lab=q2_p1}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=RESET}
C {lab_pin.sym} 20 1290 0 1 {name=l147 lab=q2_p0}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1320 0 0 {name=MQ2P2 l=0.4u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1350 0 1 {name=l149 lab=RUN}
C {lab_pin.sym} 300 1320 0 0 {name=l150 lab=pre_int}
C {lab_pin.sym} 340 1290 0 1 {name=l151 lab=q2_p1}
C {lab_pin.sym} 340 1320 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1320 0 0 {name=MB1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l153 lab=preb}
C {lab_pin.sym} 620 1320 0 0 {name=l154 lab=pre_int}
C {lab_pin.sym} 660 1350 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 660 1320 0 1 {name=l156 lab=VSS}
T {taper to the precharge gate} 700 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1320 0 0 {name=MB1P l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1350 0 1 {name=l157 lab=preb}
C {lab_pin.sym} 940 1320 0 0 {name=l158 lab=pre_int}
C {lab_pin.sym} 980 1290 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 980 1320 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1320 0 0 {name=MB2N l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l161 lab=PRE}
C {lab_pin.sym} 1260 1320 0 0 {name=l162 lab=preb}
C {lab_pin.sym} 1300 1350 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1300 1320 0 1 {name=l164 lab=VSS}
T {precharge gate about 100 fF} 1340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1320 0 0 {name=MB2P l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 1 {name=l165 lab=PRE}
C {lab_pin.sym} 1580 1320 0 0 {name=l166 lab=preb}
C {lab_pin.sym} 1620 1290 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1620 1320 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MD1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=delay_cap}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=RUN}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=VSS}
T {fast discharge on run rise} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1540 0 0 {name=MD1P l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l173 lab=delay_cap}
C {lab_pin.sym} 300 1540 0 0 {name=l174 lab=RUN}
C {lab_pin.sym} 340 1510 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 340 1540 0 1 {name=l176 lab=VDD}
T {L 6u: re-arm 20 ns after run at ff_cold} 380 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1540 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1510 0 1 {name=l177 lab=delay_cap}
C {lab_pin.sym} 640 1570 0 1 {name=l178 lab=VSS}
T {97 fF timing cap} 700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1540 0 0 {name=MD2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l179 lab=run_delayed}
C {lab_pin.sym} 940 1540 0 0 {name=l180 lab=delay_cap}
C {lab_pin.sym} 980 1570 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 980 1540 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1540 0 0 {name=MD2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l183 lab=run_delayed}
C {lab_pin.sym} 1260 1540 0 0 {name=l184 lab=delay_cap}
C {lab_pin.sym} 1300 1510 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1300 1540 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1540 0 0 {name=MA1N0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=l187 lab=arm_set}
C {lab_pin.sym} 1580 1540 0 0 {name=l188 lab=run_delayed}
C {lab_pin.sym} 1620 1570 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1620 1540 0 1 {name=l190 lab=VSS}
T {arms only with set low} 1660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MA1N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l191 lab=arm_set}
C {lab_pin.sym} -20 1760 0 0 {name=l192 lab=set}
C {lab_pin.sym} 20 1790 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1760 0 0 {name=MA1P0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l195 lab=a1_p0}
C {lab_pin.sym} 300 1760 0 0 {name=l196 lab=run_delayed}
C {lab_pin.sym} 340 1730 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 340 1760 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1760 0 0 {name=MA1P1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l199 lab=arm_set}
C {lab_pin.sym} 620 1760 0 0 {name=l200 lab=set}
C {lab_pin.sym} 660 1730 0 1 {name=l201 lab=a1_p0}
C {lab_pin.sym} 660 1760 0 1 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1760 0 0 {name=MA2N0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1730 0 1 {name=l203 lab=armb}
C {lab_pin.sym} 940 1760 0 0 {name=l204 lab=arm_set}
C {lab_pin.sym} 980 1790 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1760 0 0 {name=MA2N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l207 lab=armb}
C {lab_pin.sym} 1260 1760 0 0 {name=l208 lab=arm}
C {lab_pin.sym} 1300 1790 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1300 1760 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1760 0 0 {name=MA2P0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l211 lab=a2_p0}
C {lab_pin.sym} 1580 1760 0 0 {name=l212 lab=arm_set}
C {lab_pin.sym} 1620 1730 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1620 1760 0 1 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MA2P1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l215 lab=armb}
C {lab_pin.sym} -20 1980 0 0 {name=l216 lab=arm}
C {lab_pin.sym} 20 1950 0 1 {name=l217 lab=a2_p0}
C {lab_pin.sym} 20 1980 0 1 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1980 0 0 {name=MA3N0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 1 {name=l219 lab=arm}
C {lab_pin.sym} 300 1980 0 0 {name=l220 lab=armb}
C {lab_pin.sym} 340 2010 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 340 1980 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1980 0 0 {name=MA3N1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l223 lab=arm}
C {lab_pin.sym} 620 1980 0 0 {name=l224 lab=run_delayed}
C {lab_pin.sym} 660 2010 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 660 1980 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1980 0 0 {name=MA3P0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2010 0 1 {name=l227 lab=a3_p0}
C {lab_pin.sym} 940 1980 0 0 {name=l228 lab=armb}
C {lab_pin.sym} 980 1950 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 980 1980 0 1 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1980 0 0 {name=MA3P1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2010 0 1 {name=l231 lab=arm}
C {lab_pin.sym} 1260 1980 0 0 {name=l232 lab=run_delayed}
C {lab_pin.sym} 1300 1950 0 1 {name=l233 lab=a3_p0}
C {lab_pin.sym} 1300 1980 0 1 {name=l234 lab=VDD}
