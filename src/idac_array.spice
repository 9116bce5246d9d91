* Current DAC array
* One unit: long-L source and a cascode steering pair of equal width
.subckt idac_unit RAMP VSTART PBIAS GR GS VDD X

* source W 12u L 2.6u: 31 um2 of gate for mismatch, Vsd,sat 0.30 V at 10 uA ss_hot
XM1 X PBIAS VDD VDD sg13_hv_pmos w=12u l=2.6u ng=2

* cascode to RAMP W 2u: narrowest with Vsd,sat under 0.3 V at 10 uA, because
* gate-induced drain leakage scales with width. Two fingers share the drain, and
* the well on X keeps the drain junction bias at X - RAMP.
XM2 RAMP GR X X sg13_hv_pmos w=2u l=0.45u ng=2

* cascode to VSTART: same as M2 so the source drain stays put when steered
XM3 VSTART GS X X sg13_hv_pmos w=2u l=0.45u ng=2
.ends idac_unit

* The units of a bit share their source drain X, which is also the well of their
* steering pairs. Each X is a port, so that the level above can give the wells
* their junction to the substrate. VSS is the substrate ties alone.
.subckt idac_array RAMP VSTART PBIAS VCASC VOFF GR0 GR1 GR2 GR3 GR4 GR5 GR6
+ GS0 GS1 GS2 GS3 GS4 GS5 GS6 VDD VSS XREF X0 X1 X2 X3 X4 X5 X6

* reference unit, diode-connected through its RAMP-side cascode
xref PBIAS PBIAS PBIAS VCASC VOFF VDD XREF idac_unit

* bit 0, 1 unit
xu0_0 RAMP VSTART PBIAS GR0 GS0 VDD X0 idac_unit

* bit 1, 2 units
xu1_0 RAMP VSTART PBIAS GR1 GS1 VDD X1 idac_unit
xu1_1 RAMP VSTART PBIAS GR1 GS1 VDD X1 idac_unit

* bit 2, 4 units
xu2_0 RAMP VSTART PBIAS GR2 GS2 VDD X2 idac_unit
xu2_1 RAMP VSTART PBIAS GR2 GS2 VDD X2 idac_unit
xu2_2 RAMP VSTART PBIAS GR2 GS2 VDD X2 idac_unit
xu2_3 RAMP VSTART PBIAS GR2 GS2 VDD X2 idac_unit

* bit 3, 8 units
xu3_0 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_1 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_2 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_3 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_4 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_5 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_6 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit
xu3_7 RAMP VSTART PBIAS GR3 GS3 VDD X3 idac_unit

* bit 4, 16 units
xu4_0 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_1 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_2 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_3 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_4 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_5 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_6 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_7 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_8 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_9 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_10 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_11 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_12 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_13 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_14 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit
xu4_15 RAMP VSTART PBIAS GR4 GS4 VDD X4 idac_unit

* bit 5, 32 units
xu5_0 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_1 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_2 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_3 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_4 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_5 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_6 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_7 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_8 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_9 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_10 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_11 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_12 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_13 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_14 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_15 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_16 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_17 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_18 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_19 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_20 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_21 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_22 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_23 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_24 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_25 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_26 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_27 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_28 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_29 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_30 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit
xu5_31 RAMP VSTART PBIAS GR5 GS5 VDD X5 idac_unit

* bit 6, 64 units
xu6_0 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_1 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_2 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_3 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_4 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_5 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_6 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_7 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_8 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_9 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_10 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_11 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_12 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_13 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_14 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_15 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_16 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_17 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_18 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_19 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_20 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_21 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_22 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_23 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_24 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_25 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_26 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_27 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_28 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_29 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_30 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_31 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_32 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_33 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_34 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_35 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_36 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_37 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_38 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_39 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_40 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_41 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_42 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_43 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_44 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_45 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_46 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_47 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_48 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_49 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_50 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_51 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_52 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_53 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_54 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_55 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_56 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_57 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_58 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_59 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_60 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_61 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_62 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
xu6_63 RAMP VSTART PBIAS GR6 GS6 VDD X6 idac_unit
.ends idac_array
