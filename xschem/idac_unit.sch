v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=RAMP}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSTART}
C {ipin.sym} -400 40 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} -400 60 0 0 {name=p4 lab=GR}
C {ipin.sym} -400 80 0 0 {name=p5 lab=GS}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2.6u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {source W 12u L 2.6u: 31 um2 of gate for mismatch, Vsd,sat 0.30 V at 10 uA ss_hot} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=0.45u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=GR}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=RAMP}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=X}
T {cascode to RAMP W 2u: narrowest with Vsd,sat under 0.3 V at 10 uA, because gate-induced drain leakage scales with width} 240 45 0 0 0.2 0.2 {}
T {ng 2 shares the drain, well on X keeps the drain junction bias at X - RAMP} 240 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=0.45u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=GS}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSTART}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=X}
T {cascode to VSTART: same as M2 so the source drain stays put when steered} 500 45 0 0 0.2 0.2 {}
