* idac_array slice, extracted by Magic
.subckt idac_array RAMP VSTART PBIAS GR0 GR1 GS0 GS1 VDD VSS X0 X1
X0 VDD VDD VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=2.28007n ps=6.10584m w=1u l=0.45u pre_layout=0
X1 X1 PBIAS VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=2.6u pre_layout=0
X2 X1 GR1 RAMP X1 sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X3 X0 PBIAS VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=2.6u pre_layout=0
X4 X1 PBIAS VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u
+ as=2.04p ps=12.68u w=6u l=2.6u pre_layout=0
X5 X1 GR1 RAMP X1 sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0 m=2
X6 VDD PBIAS X1 VDD sg13_hv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=2.6u pre_layout=0
X7 X0 GR0 RAMP X0 sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X8 VDD VDD VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=2.6u pre_layout=0
X9 VSTART GS1 X1 X1 sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.45u pre_layout=0
X10 VSTART GS1 X1 X1 sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X11 X1 PBIAS VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=2.6u pre_layout=0
X12 VSTART GS0 X0 X0 sg13_hv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X13 PBIAS VSS cap_cmim l=6.4u w=6.4u
C0 RAMP VSS 1.25e-14
C1 GR1 X1 3.1e-16
C2 X1 VDD 2.2e-15
.ends idac_array
