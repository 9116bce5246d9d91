* an extraction that lost its MIM units
.subckt cdac RAMP VSTART PRE B0 VSS
X0 VSTART B0 bot0 VSS sg13_hv_nmos w=0.5u l=0.45u
Cw0 RAMP VSS 1.5e-15
.ends cdac
