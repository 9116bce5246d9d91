* a MIM unit without its width
.subckt cdac RAMP VSTART PRE B0 VSS
X1 RAMP bot0 cap_cmim l=6.4u w=6.4u
X2 RAMP bot0 cap_cmim l=6.4u
.ends cdac
