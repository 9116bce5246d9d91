v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with start-up} -400 -120 0 0 0.4 0.4 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=NBIAS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {L 4u: same L as the comparator tail} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MN2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 360 30 0 1 {name=l6 lab=RS}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VSS}
T {4 x MN1: K = 4} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R1 w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 680 30 0 1 {name=l10 lab=VSS}
T {41 kohm: 2.8 uA reference at tt} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 0 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1040 30 0 1 {name=l12 lab=NBIAS}
C {lab_pin.sym} 1000 0 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 1040 0 0 1 {name=l14 lab=VDD}
T {1:1 with MP2} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=PG}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=VDD}
T {L 4u: supply rejection} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 260 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 360 290 0 1 {name=l20 lab=NBIAS}
C {lab_pin.sym} 320 260 0 0 {name=l21 lab=START}
C {lab_pin.sym} 360 260 0 1 {name=l22 lab=VSS}
T {pulls PG low in the zero state} 380 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 260 0 0 {name=MS2 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 700 290 0 1 {name=l24 lab=START}
C {lab_pin.sym} 660 260 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 700 260 0 1 {name=l26 lab=VDD}
T {L 100u: 0.4 uA pull-up} 720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 260 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l27 lab=START}
C {lab_pin.sym} 1040 290 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1000 260 0 0 {name=l29 lab=NBIAS}
C {lab_pin.sym} 1040 260 0 1 {name=l30 lab=VSS}
T {outdrives MS2 once biased} 1060 300 0 0 0.2 0.2 {}
