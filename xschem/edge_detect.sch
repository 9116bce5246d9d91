v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TRIG}
C {opin.sym} -400 30 0 0 {name=p2 lab=SETB}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=DRV}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=TRIG}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {small, so TRIG sees little load} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=DRV}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=TRIG}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RDLY w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=DRV}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=RC}
T {rppd 31k with MIM 75 fF: delay from R x C, which spreads less over corners than gate delays} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CDLY model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l15 lab=RC}
C {lab_pin.sym} 900 30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=RCB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=RC}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=RCB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=RC}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=TRIGD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=RCB}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=TRIGD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=RCB}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNA l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=SETB}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=TRIG}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=MID}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {W 4u: SETB falls fast into 20 fF} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MNB l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l37 lab=MID}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=TRIGD}
C {lab_pin.sym} 320 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPA l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l41 lab=SETB}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=TRIG}
C {lab_pin.sym} 620 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MPB l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l45 lab=SETB}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=TRIGD}
C {lab_pin.sym} 920 270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=VDD}
