** netlist of another cell, which a cdac layout must not be matched with
.subckt idac_unit OUT BIAS VDD
R1 OUT BIAS 1k
.ends
