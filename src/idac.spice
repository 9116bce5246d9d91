* Current DAC, 7-bit binary p-type

.subckt idac RAMP VSTART IBIAS PBIAS D0 D1 D2 D3 D4 D5 D6 VDD VSS wells=0

* unit bias into the reference drain
* The kit resistor joins the IBIAS port to the gate line, because a subcircuit
* cannot join two ports directly. It is about 300 ohm, far below 1/gm of the reference.
xstrap IBIAS PBIAS VSS rppd w=0.5e-6 l=0.5e-6 b=0

* cascode level, off level and gate drivers
xbias PBIAS VSTART VCASC VOFF D0 D1 D2 D3 D4 D5 D6 GR0 GR1 GR2 GR3 GR4 GR5 GR6
+ GS0 GS1 GS2 GS3 GS4 GS5 GS6 VDD VSS N1 T2 VF XO idac_bias

* drawn array: the reference unit and 127 output units, each bit on its own source drain
xarray RAMP VSTART PBIAS VCASC VOFF GR0 GR1 GR2 GR3 GR4 GR5 GR6
+ GS0 GS1 GS2 GS3 GS4 GS5 GS6 VDD VSS XREF X0 X1 X2 X3 X4 X5 X6 idac_array

* wells on their own sources, each with its junction to the substrate
* The kit's NWell diode sits here and not in the array, because the sign-off
* netlist check of a cell does not accept it. The slow bench and the model's current
* bench set wells=1. With the diodes in, the whole-circuit operating point failed in
* a few runs of the other benches, where their leakage is below one part in 10^5.
* A steering pair's well is drawn 5.52 x 2.24 um round M2, M3 and their N+ tie in
* every unit of the array. The bias wells are the smallest that the kit's rules
* (NW.c1, NW.e1, pSD.i1) allow round their own Activ: M4 on N1 24 x 1.13 um, M6 and
* M11 on VCASC 24 x 6.94 um, M9 on T2 and M10 on VF 5.68 x 1 um, M13 on VOFF
* 5.68 x 0.5 um, M14 on XO 1.96 x 1 um.

.if (wells == 1)
xwref XREF VSS ddnwpsub l=5.52u w=2.24u
xw0 X0 VSS ddnwpsub l=5.52u w=2.24u mf=1
xw1 X1 VSS ddnwpsub l=5.52u w=2.24u mf=2
xw2 X2 VSS ddnwpsub l=5.52u w=2.24u mf=4
xw3 X3 VSS ddnwpsub l=5.52u w=2.24u mf=8
xw4 X4 VSS ddnwpsub l=5.52u w=2.24u mf=16
xw5 X5 VSS ddnwpsub l=5.52u w=2.24u mf=32
xw6 X6 VSS ddnwpsub l=5.52u w=2.24u mf=64
xwn1 N1 VSS ddnwpsub l=25.97u w=2.37u
xwcasc VCASC VSS ddnwpsub l=25.97u w=8.18u
xwt2 T2 VSS ddnwpsub l=6.92u w=2.97u
xwvf VF VSS ddnwpsub l=6.92u w=2.97u
xwoff VOFF VSS ddnwpsub l=6.92u w=2.47u
xwxo XO VSS ddnwpsub l=3.20u w=2.97u
.endif

.ends idac
