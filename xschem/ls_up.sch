v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 30 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 60 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VDDL}
T {lv devices on VDDL only} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=INB}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=X1}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=VSS}
T {n 4u against p 0.3u/1u: flips at 1.08 V gate drive, ss_cold} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=X2}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=INB}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=X1}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=X2}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VDD}
T {weak pull-up, long L} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=X2}
C {lab_pin.sym} 380 600 0 0 {name=l28 lab=X1}
C {lab_pin.sym} 420 570 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPOUT l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=X1}
C {lab_pin.sym} 20 870 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=VDD}
T {buffers drive the code switch gates, up to 160 fF} 90 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNOUT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 380 900 0 0 {name=l36 lab=X1}
C {lab_pin.sym} 420 930 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPOUTB l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=OUTB}
C {lab_pin.sym} -20 1200 0 0 {name=l40 lab=X2}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNOUTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l43 lab=OUTB}
C {lab_pin.sym} 380 1200 0 0 {name=l44 lab=X2}
C {lab_pin.sym} 420 1230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l46 lab=VSS}
