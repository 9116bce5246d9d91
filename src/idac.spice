* Current DAC, 7-bit binary p-type

.subckt idac RAMP VSTART IBIAS PBIAS D0 D1 D2 D3 D4 D5 D6 VDD VSS wells=0

* diode-connected reference unit
* The kit resistor ties the gate line to the reference drain, because a subcircuit
* cannot join two ports directly. It is about 300 ohm, far below 1/gm of the reference.
xref IBIAS IBIAS PBIAS VCASC VOFF VDD XREF idac_unit
xstrap IBIAS PBIAS VSS rppd w=0.5e-6 l=0.5e-6 b=0

* cascode level, off level and gate drivers
xbias PBIAS VSTART VCASC VOFF D0 D1 D2 D3 D4 D5 D6 GR0 GR1 GR2 GR3 GR4 GR5 GR6
+ GS0 GS1 GS2 GS3 GS4 GS5 GS6 VDD VSS N1 T2 VF XO idac_bias

* Each bit is one instance whose devices carry its unit count as their multiplier.
* The kit divides each device's threshold and mobility spread by sqrt(m W L), so a
* bit draws the spread of its units summed. The 3 nm width and length spread is
* not divided, which overstates the wide bits' spread a little. The units of a bit
* share their source drain here, while in the array each has its own.
* bit 0, 1 unit
xb0 RAMP VSTART PBIAS GR0 GS0 VDD X0 idac_unit units=1

* bit 1, 2 units
xb1 RAMP VSTART PBIAS GR1 GS1 VDD X1 idac_unit units=2

* bit 2, 4 units
xb2 RAMP VSTART PBIAS GR2 GS2 VDD X2 idac_unit units=4

* bit 3, 8 units
xb3 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit units=8

* bit 4, 16 units
xb4 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit units=16

* bit 5, 32 units
xb5 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit units=32

* bit 6, 64 units
xb6 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit units=64

* wells on their own sources, each with its junction to the substrate
* The kit's NWell diode sits here and not in the leaf cells, because the sign-off
* netlist check of a cell does not accept it. The slow bench and the model's current
* bench set wells=1. With the diodes in, the whole-circuit operating point failed in a
* few runs of the other benches, where their leakage is below one part in 10^5. A steering pair's well is the smallest
* that the kit's rules allow around M2 and M3 with their shared source: 3.62 x 1.0 um
* of Activ, an N+ tie 0.43 um below it (pSD.i1, pSD.d1) and 0.62 um of NWell round
* both (NW.c1, NW.e1), so 4.86 x 2.97 um a unit. The bias wells follow the same rules
* around their own Activ: M4 on N1 24 x 1.13 um, M6 and M11 on VCASC 24 x 6.94 um,
* M9 on T2 and M10 on VF 5.68 x 1 um, M13 on VOFF 5.68 x 0.5 um, M14 on XO 1.96 x 1 um.

.if (wells == 1)
xwref XREF VSS ddnwpsub l=4.86u w=2.97u
xw0 X0 VSS ddnwpsub l=4.86u w=2.97u mf=1
xw1 X1 VSS ddnwpsub l=4.86u w=2.97u mf=2
xw2 X2 VSS ddnwpsub l=4.86u w=2.97u mf=4
xw3 X3 VSS ddnwpsub l=4.86u w=2.97u mf=8
xw4 X4 VSS ddnwpsub l=4.86u w=2.97u mf=16
xw5 X5 VSS ddnwpsub l=4.86u w=2.97u mf=32
xw6 X6 VSS ddnwpsub l=4.86u w=2.97u mf=64
xwn1 N1 VSS ddnwpsub l=25.97u w=2.37u
xwcasc VCASC VSS ddnwpsub l=25.97u w=8.18u
xwt2 T2 VSS ddnwpsub l=6.92u w=2.97u
xwvf VF VSS ddnwpsub l=6.92u w=2.97u
xwoff VOFF VSS ddnwpsub l=6.92u w=2.47u
xwxo XO VSS ddnwpsub l=3.20u w=2.97u
.endif

.ends idac
