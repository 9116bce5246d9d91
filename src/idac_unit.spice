* Current DAC unit

.subckt idac_unit RAMP VSTART PBIAS GR GS VDD X units=1

* source W 12u L 2.6u: 31 um2 of gate for mismatch, Vsd,sat 0.30 V at 10 uA ss_hot
XM1 X PBIAS VDD VDD sg13_hv_pmos w=12u l=2.6u ng=1 m={units}

* cascode to RAMP W 2u: narrowest with Vsd,sat under 0.3 V at 10 uA, because
* gate-induced drain leakage scales with width. Two fingers share the drain, and
* the well on X keeps the drain junction bias at X - RAMP.
XM2 RAMP GR X X sg13_hv_pmos w=2u l=0.45u ng=2 m={units}

* cascode to VSTART: same as M2 so the source drain stays put when steered
XM3 VSTART GS X X sg13_hv_pmos w=2u l=0.45u ng=2 m={units}

* The steering pair's NWell sits on X, which is a port so that the level above can
* give the well its junction to the substrate.

.ends idac_unit
