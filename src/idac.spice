* Current DAC, 7-bit binary p-type

.subckt idac RAMP VSTART IBIAS PBIAS D0 D1 D2 D3 D4 D5 D6 VDD VSS

* diode-connected reference unit
* The kit resistor ties the gate line to the reference drain, because a subcircuit
* cannot join two ports directly. It is about 300 ohm, far below 1/gm of the reference.
xref IBIAS IBIAS PBIAS VCASC VOFF VDD VSS idac_unit
xstrap IBIAS PBIAS VSS rppd w=0.5e-6 l=0.5e-6 b=0

* cascode level, off level and gate drivers
xbias PBIAS VSTART VCASC VOFF D0 D1 D2 D3 D4 D5 D6 GR0 GR1 GR2 GR3 GR4 GR5 GR6
+ GS0 GS1 GS2 GS3 GS4 GS5 GS6 VDD VSS idac_bias

* Each bit is one instance whose devices carry its unit count as their multiplier.
* The kit divides each device's threshold and mobility spread by sqrt(m W L), so a
* bit draws the spread of its units summed. The 3 nm width and length spread is
* not divided, which overstates the wide bits' spread a little. The units of a bit
* share their source drain here, while in the array each has its own.
* bit 0, 1 unit
xb0 RAMP VSTART PBIAS GR0 GS0 VDD VSS idac_unit units=1

* bit 1, 2 units
xb1 RAMP VSTART PBIAS GR1 GS1 VDD VSS idac_unit units=2

* bit 2, 4 units
xb2 RAMP VSTART PBIAS GR2 GS2 VDD VSS idac_unit units=4

* bit 3, 8 units
xb3 RAMP VSTART PBIAS GR3 GS3 VDD VSS idac_unit units=8

* bit 4, 16 units
xb4 RAMP VSTART PBIAS GR4 GS4 VDD VSS idac_unit units=16

* bit 5, 32 units
xb5 RAMP VSTART PBIAS GR5 GS5 VDD VSS idac_unit units=32

* bit 6, 64 units
xb6 RAMP VSTART PBIAS GR6 GS6 VDD VSS idac_unit units=64

.ends idac
