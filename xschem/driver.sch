v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 30 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {n 1u p 2.5u: about 10 fF on RUN} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=X1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP2 l=0.4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=X2}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VDD}
T {taper 3.3} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=X2}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP3 l=0.4u w=26u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=X3}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VDD}
T {taper 3.3} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN3 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=X3}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=X2}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MP4 l=0.4u w=84u ng=42 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=X3}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l32 lab=VDD}
T {n 32u p 84u: about 100 ohm at ss_hot into the mux and 1 pF} 90 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN4 l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 380 900 0 0 {name=l34 lab=X3}
C {lab_pin.sym} 420 930 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l36 lab=VSS}
