* Current DAC, 7-bit binary p-type

.subckt idac RAMP VSTART IBIAS PBIAS D0 D1 D2 D3 D4 D5 D6 VDD VSS

* diode-connected reference unit
* The kit resistor ties the gate line to the reference drain, because a subcircuit
* cannot join two ports directly. It is about 300 ohm, far below 1/gm of the reference.
xref IBIAS IBIAS PBIAS VCASC VOFF VDD idac_unit
xstrap IBIAS PBIAS VSS rppd w=0.5e-6 l=0.5e-6 b=0

* cascode level, off level and gate drivers
xbias PBIAS VSTART VCASC VOFF D0 D1 D2 D3 D4 D5 D6 GR0 GR1 GR2 GR3 GR4 GR5 GR6
+ GS0 GS1 GS2 GS3 GS4 GS5 GS6 VDD VSS idac_bias

* bit 0, 1 unit
xb0u0 RAMP VSTART PBIAS GR0 GS0 VDD idac_unit

* bit 1, 2 units
xb1u0 RAMP VSTART PBIAS GR1 GS1 VDD idac_unit
xb1u1 RAMP VSTART PBIAS GR1 GS1 VDD idac_unit

* bit 2, 4 units
xb2u0 RAMP VSTART PBIAS GR2 GS2 VDD idac_unit
xb2u1 RAMP VSTART PBIAS GR2 GS2 VDD idac_unit
xb2u2 RAMP VSTART PBIAS GR2 GS2 VDD idac_unit
xb2u3 RAMP VSTART PBIAS GR2 GS2 VDD idac_unit

* bit 3, 8 units
xb3u0 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u1 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u2 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u3 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u4 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u5 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u6 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit
xb3u7 RAMP VSTART PBIAS GR3 GS3 VDD idac_unit

* bit 4, 16 units
xb4u0 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u1 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u2 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u3 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u4 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u5 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u6 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u7 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u8 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u9 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u10 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u11 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u12 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u13 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u14 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit
xb4u15 RAMP VSTART PBIAS GR4 GS4 VDD idac_unit

* bit 5, 32 units
xb5u0 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u1 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u2 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u3 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u4 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u5 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u6 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u7 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u8 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u9 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u10 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u11 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u12 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u13 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u14 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u15 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u16 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u17 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u18 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u19 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u20 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u21 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u22 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u23 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u24 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u25 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u26 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u27 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u28 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u29 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u30 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit
xb5u31 RAMP VSTART PBIAS GR5 GS5 VDD idac_unit

* bit 6, 64 units
xb6u0 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u1 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u2 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u3 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u4 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u5 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u6 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u7 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u8 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u9 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u10 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u11 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u12 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u13 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u14 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u15 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u16 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u17 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u18 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u19 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u20 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u21 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u22 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u23 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u24 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u25 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u26 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u27 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u28 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u29 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u30 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u31 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u32 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u33 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u34 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u35 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u36 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u37 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u38 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u39 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u40 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u41 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u42 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u43 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u44 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u45 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u46 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u47 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u48 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u49 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u50 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u51 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u52 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u53 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u54 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u55 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u56 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u57 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u58 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u59 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u60 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u61 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u62 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit
xb6u63 RAMP VSTART PBIAS GR6 GS6 VDD idac_unit

.ends idac
