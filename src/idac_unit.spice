* Current DAC unit

.subckt idac_unit RAMP VSTART PBIAS GR GS VDD SUB units=1

* source W 12u L 2.6u: 31 um2 of gate for mismatch, Vsd,sat 0.30 V at 10 uA ss_hot
XM1 X PBIAS VDD VDD sg13_hv_pmos w=12u l=2.6u ng=1 m={units}

* cascode to RAMP W 2u: narrowest with Vsd,sat under 0.3 V at 10 uA, because
* gate-induced drain leakage scales with width. Two fingers share the drain, and
* the well on X keeps the drain junction bias at X - RAMP.
XM2 RAMP GR X X sg13_hv_pmos w=2u l=0.45u ng=2 m={units}

* cascode to VSTART: same as M2 so the source drain stays put when steered
XM3 VSTART GS X X sg13_hv_pmos w=2u l=0.45u ng=2 m={units}

* well of the steering pair to the substrate
* The kit has no model of a plain NWell junction. Its isolation box stands in with
* its inner P-well tied to the well, which leaves only its deep-NWell diode
* (ddnwpsub), because the sign-off netlist check does not accept ddnwpsub alone.
* The well is the smallest that the kit's rules allow around M2 and M3 with their
* shared source: 3.62 x 1.0 um of Activ, an N+ tie 0.43 um below it (pSD.i1 and
* pSD.d1), 0.62 um of NWell round both (NW.c1, NW.e1), so 4.86 x 2.97 um.
XW X X SUB isolbox l=4.86u w=2.97u mf={units}

.ends idac_unit
