** cdac netlist with the cell name that the layout must carry
.subckt cdac RAMP VSTART PRE VSS
C1 RAMP VSS 62.5f
.ends
