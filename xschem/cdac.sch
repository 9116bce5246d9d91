v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSTART}
C {ipin.sym} -400 60 0 0 {name=p3 lab=PRE}
C {ipin.sym} -400 90 0 0 {name=p4 lab=B0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=B2}
C {ipin.sym} -400 180 0 0 {name=p7 lab=B3}
C {ipin.sym} -400 210 0 0 {name=p8 lab=B4}
C {ipin.sym} -400 240 0 0 {name=p9 lab=B5}
C {ipin.sym} -400 270 0 0 {name=p10 lab=B6}
C {ipin.sym} -400 300 0 0 {name=p11 lab=B7}
C {iopin.sym} -400 330 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MPRE l=0.45u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=RAMP}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=VSTART}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VSS}
T {W 32u in 16 fingers: about 85 ohm at ss_hot, so R x C(RAMP) near 1.1 ns with 1.27 mA idle} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l17 lab=RAMP}
C {lab_pin.sym} 0 30 0 1 {name=l18 lab=BOT0}
T {6.4u x 6.4u: 62.5 fF unit} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSW0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=BOT0}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=B0}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=VSTART}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=VSS}
T {one finger of 0.5u: R x C near 0.35 ns, off parasitic in bit weight} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1[1:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l23 lab=RAMP}
C {lab_pin.sym} 400 30 0 1 {name=l24 lab=BOT1}
T {2 x 62.5 fF unit} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MSW1 l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=BOT1}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=VSTART}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
T {2 fingers of 0.5u} 490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2[3:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l29 lab=RAMP}
C {lab_pin.sym} 800 30 0 1 {name=l30 lab=BOT2}
T {4 x 62.5 fF unit} 890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MSW2 l=0.45u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=BOT2}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=B2}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=VSTART}
C {lab_pin.sym} 820 200 0 1 {name=l34 lab=VSS}
T {4 fingers of 0.5u} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3[7:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l35 lab=RAMP}
C {lab_pin.sym} 1200 30 0 1 {name=l36 lab=BOT3}
T {8 x 62.5 fF unit} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MSW3 l=0.45u w=4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=BOT3}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=B3}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=VSTART}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=VSS}
T {8 fingers of 0.5u} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C4[15:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l41 lab=RAMP}
C {lab_pin.sym} 1600 30 0 1 {name=l42 lab=BOT4}
T {16 x 62.5 fF unit} 1690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MSW4 l=0.45u w=8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l43 lab=BOT4}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=B4}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=VSTART}
C {lab_pin.sym} 1620 200 0 1 {name=l46 lab=VSS}
T {16 fingers of 0.5u} 1690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C5[31:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l47 lab=RAMP}
C {lab_pin.sym} 2000 30 0 1 {name=l48 lab=BOT5}
T {32 x 62.5 fF unit} 2090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MSW5 l=0.45u w=16u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l49 lab=BOT5}
C {lab_pin.sym} 1980 200 0 0 {name=l50 lab=B5}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=VSTART}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=VSS}
T {32 fingers of 0.5u} 2090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C6[63:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l53 lab=RAMP}
C {lab_pin.sym} 2400 30 0 1 {name=l54 lab=BOT6}
T {64 x 62.5 fF unit} 2490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MSW6 l=0.45u w=32u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l55 lab=BOT6}
C {lab_pin.sym} 2380 200 0 0 {name=l56 lab=B6}
C {lab_pin.sym} 2420 230 0 1 {name=l57 lab=VSTART}
C {lab_pin.sym} 2420 200 0 1 {name=l58 lab=VSS}
T {64 fingers of 0.5u} 2490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C7[127:0] model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l59 lab=RAMP}
C {lab_pin.sym} 2800 30 0 1 {name=l60 lab=BOT7}
T {128 x 62.5 fF unit} 2890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MSW7 l=0.45u w=64u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l61 lab=BOT7}
C {lab_pin.sym} 2780 200 0 0 {name=l62 lab=B7}
C {lab_pin.sym} 2820 230 0 1 {name=l63 lab=VSTART}
C {lab_pin.sym} 2820 200 0 1 {name=l64 lab=VSS}
T {128 fingers of 0.5u: R x C near 0.35 ns, off parasitic in bit weight} 2890 180 0 0 0.2 0.2 {}
