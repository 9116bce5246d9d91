v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 30 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VDD}
T {n 2u p 2.5u, with stages 3 and 4: equal rise and fall delays} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=X1}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP2 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=X2}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=X1}
C {lab_pin.sym} 20 270 0 1 {name=l16 lab=VDDL}
C {lab_pin.sym} 20 300 0 1 {name=l17 lab=VDDL}
T {p 4u against n 0.5u: the pull-up has only VDDL of gate drive, sized for equal delays} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=X2}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=X1}
C {lab_pin.sym} 420 330 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=X3}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=X2}
C {lab_pin.sym} 20 570 0 1 {name=l24 lab=VDDL}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l26 lab=X3}
C {lab_pin.sym} 380 600 0 0 {name=l27 lab=X2}
C {lab_pin.sym} 420 630 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l31 lab=X3}
C {lab_pin.sym} 20 870 0 1 {name=l32 lab=VDDL}
C {lab_pin.sym} 20 900 0 1 {name=l33 lab=VDDL}
T {drives one cell input and 20 fF of wire} 90 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 380 900 0 0 {name=l35 lab=X3}
C {lab_pin.sym} 420 930 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l37 lab=VSS}
