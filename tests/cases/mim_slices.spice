* two slices, a single unit, dummies and a switch
.subckt cdac RAMP VSTART PRE B0 B1 VSS
X0 bot1 B1 VSTART VSS sg13_hv_nmos w=1u l=0.45u
X1 RAMP bot1 cap_cmim l=6.4u w=6.4u
X2 VSS VSS cap_cmim l=6.4u w=6.4u
X3 RAMP bot1 cap_cmim l=6.4u
+ w=6.4u
X4 RAMP bot0 cap_cmim l=6.4u w=6.4u
X5 RAMP bot1 cap_cmim w=6.4e-6 l=6.4e-6
X6 VSS VSS cap_cmim l=6.4u w=6.4u
X7 RAMP bot1 cap_cmim l=6.4u w=6.4u m=2
X8 VSTART B0 bot0 VSS sg13_hv_nmos w=0.5u l=0.45u
Cw0 RAMP VSS 1.5e-15
.ends cdac
