v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PULSE}
C {ipin.sym} -400 30 0 0 {name=p2 lab=S0}
C {ipin.sym} -400 60 0 0 {name=p3 lab=S0B}
C {ipin.sym} -400 90 0 0 {name=p4 lab=S1}
C {ipin.sym} -400 120 0 0 {name=p5 lab=S1B}
C {opin.sym} -400 150 0 0 {name=p6 lab=SITE0}
C {opin.sym} -400 180 0 0 {name=p7 lab=SITE1}
C {opin.sym} -400 210 0 0 {name=p8 lab=SITE2}
C {opin.sym} -400 240 0 0 {name=p9 lab=SITE3}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=ENB0}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=S1B}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=MID0}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VSS}
T {decoder, static} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=MID0}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=S0B}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPA0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=ENB0}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=S1B}
C {lab_pin.sym} 820 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPB0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l24 lab=ENB0}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=S0B}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPEN0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l28 lab=EN0}
C {lab_pin.sym} 1580 0 0 0 {name=l29 lab=ENB0}
C {lab_pin.sym} 1620 -30 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNEN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l32 lab=EN0}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=ENB0}
C {lab_pin.sym} 2020 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPT0 l=0.4u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l36 lab=SITE0}
C {lab_pin.sym} -20 300 0 0 {name=l37 lab=ENB0}
C {lab_pin.sym} 20 270 0 1 {name=l38 lab=PULSE}
C {lab_pin.sym} 20 300 0 1 {name=l39 lab=VDD}
T {p 60u n 24u: with the driver, site edges 0.73 ns into 1 pF at ss_hot} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNT0 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l40 lab=SITE0}
C {lab_pin.sym} 380 300 0 0 {name=l41 lab=EN0}
C {lab_pin.sym} 420 330 0 1 {name=l42 lab=PULSE}
C {lab_pin.sym} 420 300 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MCL0 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l44 lab=SITE0}
C {lab_pin.sym} 780 300 0 0 {name=l45 lab=ENB0}
C {lab_pin.sym} 820 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l47 lab=VSS}
T {clamp 4u: holds an unselected site at VSS} 890 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=ENB1}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=S1B}
C {lab_pin.sym} 1220 330 0 1 {name=l50 lab=MID1}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l52 lab=MID1}
C {lab_pin.sym} 1580 300 0 0 {name=l53 lab=S0}
C {lab_pin.sym} 1620 330 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPA1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l56 lab=ENB1}
C {lab_pin.sym} 1980 300 0 0 {name=l57 lab=S1B}
C {lab_pin.sym} 2020 270 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2020 300 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPB1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l60 lab=ENB1}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=S0}
C {lab_pin.sym} 20 570 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPEN1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l64 lab=EN1}
C {lab_pin.sym} 380 600 0 0 {name=l65 lab=ENB1}
C {lab_pin.sym} 420 570 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNEN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l68 lab=EN1}
C {lab_pin.sym} 780 600 0 0 {name=l69 lab=ENB1}
C {lab_pin.sym} 820 630 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPT1 l=0.4u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l72 lab=SITE1}
C {lab_pin.sym} 1180 600 0 0 {name=l73 lab=ENB1}
C {lab_pin.sym} 1220 570 0 1 {name=l74 lab=PULSE}
C {lab_pin.sym} 1220 600 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNT1 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l76 lab=SITE1}
C {lab_pin.sym} 1580 600 0 0 {name=l77 lab=EN1}
C {lab_pin.sym} 1620 630 0 1 {name=l78 lab=PULSE}
C {lab_pin.sym} 1620 600 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MCL1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l80 lab=SITE1}
C {lab_pin.sym} 1980 600 0 0 {name=l81 lab=ENB1}
C {lab_pin.sym} 2020 630 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l84 lab=ENB2}
C {lab_pin.sym} -20 900 0 0 {name=l85 lab=S1}
C {lab_pin.sym} 20 930 0 1 {name=l86 lab=MID2}
C {lab_pin.sym} 20 900 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l88 lab=MID2}
C {lab_pin.sym} 380 900 0 0 {name=l89 lab=S0B}
C {lab_pin.sym} 420 930 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MPA2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l92 lab=ENB2}
C {lab_pin.sym} 780 900 0 0 {name=l93 lab=S1}
C {lab_pin.sym} 820 870 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MPB2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l96 lab=ENB2}
C {lab_pin.sym} 1180 900 0 0 {name=l97 lab=S0B}
C {lab_pin.sym} 1220 870 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPEN2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l100 lab=EN2}
C {lab_pin.sym} 1580 900 0 0 {name=l101 lab=ENB2}
C {lab_pin.sym} 1620 870 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNEN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l104 lab=EN2}
C {lab_pin.sym} 1980 900 0 0 {name=l105 lab=ENB2}
C {lab_pin.sym} 2020 930 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPT2 l=0.4u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l108 lab=SITE2}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=ENB2}
C {lab_pin.sym} 20 1170 0 1 {name=l110 lab=PULSE}
C {lab_pin.sym} 20 1200 0 1 {name=l111 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNT2 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l112 lab=SITE2}
C {lab_pin.sym} 380 1200 0 0 {name=l113 lab=EN2}
C {lab_pin.sym} 420 1230 0 1 {name=l114 lab=PULSE}
C {lab_pin.sym} 420 1200 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MCL2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l116 lab=SITE2}
C {lab_pin.sym} 780 1200 0 0 {name=l117 lab=ENB2}
C {lab_pin.sym} 820 1230 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNA3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l120 lab=ENB3}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 lab=S1}
C {lab_pin.sym} 1220 1230 0 1 {name=l122 lab=MID3}
C {lab_pin.sym} 1220 1200 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MNB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l124 lab=MID3}
C {lab_pin.sym} 1580 1200 0 0 {name=l125 lab=S0}
C {lab_pin.sym} 1620 1230 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MPA3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l128 lab=ENB3}
C {lab_pin.sym} 1980 1200 0 0 {name=l129 lab=S1}
C {lab_pin.sym} 2020 1170 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MPB3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l132 lab=ENB3}
C {lab_pin.sym} -20 1500 0 0 {name=l133 lab=S0}
C {lab_pin.sym} 20 1470 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MPEN3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l136 lab=EN3}
C {lab_pin.sym} 380 1500 0 0 {name=l137 lab=ENB3}
C {lab_pin.sym} 420 1470 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 420 1500 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MNEN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l140 lab=EN3}
C {lab_pin.sym} 780 1500 0 0 {name=l141 lab=ENB3}
C {lab_pin.sym} 820 1530 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPT3 l=0.4u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l144 lab=SITE3}
C {lab_pin.sym} 1180 1500 0 0 {name=l145 lab=ENB3}
C {lab_pin.sym} 1220 1470 0 1 {name=l146 lab=PULSE}
C {lab_pin.sym} 1220 1500 0 1 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MNT3 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l148 lab=SITE3}
C {lab_pin.sym} 1580 1500 0 0 {name=l149 lab=EN3}
C {lab_pin.sym} 1620 1530 0 1 {name=l150 lab=PULSE}
C {lab_pin.sym} 1620 1500 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MCL3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l152 lab=SITE3}
C {lab_pin.sym} 1980 1500 0 0 {name=l153 lab=ENB3}
C {lab_pin.sym} 2020 1530 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l155 lab=VSS}
