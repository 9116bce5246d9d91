Design notes
============

Each entry is a failure met while the blocks were built, with its cause and
the fix. Figures are from schematic simulations of the named bench.

Current DAC
-----------

Stuck bias state
   With PBIAS low, the VCASC follower load overpowered the follower, VCASC went
   to VDD and the reference cascode shut off. The operating point at 10 uA
   converged there. The follower was made much stronger than its load, and
   every run now converges without a nodeset. A trial with 2 um cascodes fell
   back into the stuck state at ss_cold, 10 uA, code 64, so the margin is thin.
   The power-up bench (``benches/idac_startup.sp``, code 127, revision
   d7815be) ends every case of every range at tt, ss_hot, ss_cold and ff_cold
   on the full current, so none of its 48 cases falls into this state.

VCASC kicked by the gate charge
   On a code change the dumped cascode gate charge lifted VCASC by 0.5 V,
   because the follower gate rode up through its Cgs. A MIM capacitor on the
   follower gate and a wider follower brought the middle-range settling of the
   RAMP current from 7 us to 0.4 us (``benches/blocks/idac_code_step.sp``, tt).

Leakage of the off cascodes
   The first cut leaked 742 pA into RAMP at ff, 3.6 V and 70 C with RAMP at
   1.0 V, against 30 pA. Gate-induced drain leakage of the off RAMP-side
   cascodes dominated (5.4 pA of each 4 um device), because their gates sat at
   VDD and their sources only 0.13 V below it, 2.6 V above the drain. Three
   changes bring it to 22.6 pA at RAMP 0.8 V, 12.6 pA at 1.0 V and 2.5 pA at
   1.85 V (``benches/blocks/idac_leak.sp``, ff, 3.6 V, 70 C):

   * A second VCASC follower takes its gate from a divider a third of the way
     from VSTART to VDD. Whichever follower gate is lower sets VCASC, so the
     source drains sit at 2.06 V in the slow range at 3.6 V, while the
     VDD-referred path still rules in the fast range at 3.0 V.
   * The off gates go to VOFF, a unit current through a replica cascode and a
     0.5/5 um diode above VCASC, 0.46 V above the source drains in the slow
     range instead of at VDD.
   * The cascodes are 2 um wide with their well on the source drain.

   Each off cascode then leaks 0.10 pA of gate-induced drain leakage, 0.07 pA
   of drain junction and 1 fA of channel current at RAMP 0.8 V.

Source and switch widths
   The source stays 12 um wide (L 2.6 um) and each cascode is 2 um (L 0.45 um).
   The source needs 30 um2 of gate and Vsd,sat of at most 0.45 V at 10 uA,
   which takes at least about 9 um. A 12 um RAMP-side cascode would scale the
   0.10 pA of gate-induced drain leakage to about 0.6 pA a unit, about 100 pA
   for 127 units at ff, 3.6 V and 70 C (estimate from the 2 um device). 2 um is
   the narrowest cascode with Vsd,sat under 0.3 V at 10 uA (0.29 V at ss_hot).

Reference drain above the source drains
   The reference unit is diode-connected through its cascode, so its source
   drain cannot fall below PBIAS (VDD minus one Vsg, 3.3 V at ff and 3.6 V in
   the slow range) while the output units sit at 2.06 V. The difference in
   source Vsd gives 127 units 0.85 % more than 127 x IBIAS in the slow range,
   0.39 % in the middle range and 0.03 % in the fast range at ff, 3.6 V, 70 C,
   and 0.43 % and 0.05 % at tt. The middle-range trim takes out its own share.
   With RAMP at 1.3 V, as in ``benches/idac_startup.sp``, the slow range ends
   1.1 % high at tt, both at revision 01c0426 and at revision d7815be. The
   4.4 % recorded earlier was read at revision 9f4e4d9, with another boost
   device on PBIAS and the earlier VOFF source and capacitor.

Code step settling after the source-drain change
   With the cascode wells on the source drains, the off gates on VOFF and the
   second follower, the middle-range RAMP current settled to 0.1 % in 6.7 us
   after a code step from 63 to 64, against 0.4 us before
   (``benches/blocks/idac_code_step.sp``, tt), and the main bench read a pulse
   100 ns after that step 0.69 % short of the settled one. The operating
   points showed three causes, all ending on PBIAS, where 1 mV is 2.7 % of
   the unit current at 100 nA and the gate line of 128 units recovers with a
   time constant near 4 us:

   * The falling gates kicked VCASC by 0.5 V. VF, which sets VCASC at tt in
     the middle range, has no low-impedance source and rode up by 0.29 V
     through Cgs of its follower. VCASC then undershot by 15 mV for about
     1 us, and every source drain followed it, which moved PBIAS through the
     Cgd of 127 sources.
   * The rising gates pulled VOFF down by 0.35 V. The unit source copy that
     refreshes VOFF sits in triode at 100 nA, with about half of its 31 um2 of gate
     coupled to VOFF, so the sag moved PBIAS by about 0.1 mV.
   * While VOFF recovered, its slope reached RAMP through the off cascodes.

   A 30 um MIM capacitor holds VF, the VOFF capacitor is 45 um square, and the
   VOFF source copy is 2u x 1u instead of 12u x 2.6u. The RAMP current is then
   0.23 % high 0.2 us after the step, 0.12 % high after 2 us and settles to
   0.1 % in 2.7 us (tt). Moving the VSTART-side cascode well to VDD changed
   nothing measurable, so it stays on the source drain. A shorter copy
   (2u x 0.45u) recovered faster but carries several unit currents, which
   lifts VOFF and raised the leakage to 32.6 pA at ff, 3.6 V and 70 C. The
   2u x 1u copy gives 20.4 pA there, the worst of codes 0 and 1 with RAMP at
   0.8, 1.0 and 1.85 V (``benches/blocks/idac_leak.sp``).

Operating point at 1 nA, ff, 3.6 V, 70 C
   The whole-circuit operating point at IBIAS 1 nA fails at ff, 3.6 V and
   70 C. Dynamic gmin, true gmin and source stepping all fail, and the
   transient start then stops with "Timestep too small" at VDD, with every
   node voltage NaN. Since every run uses the KLU solver, the operating-point
   bench (``benches/op.sp``) converges without stepping failures in all three
   ranges at every corner at 0 and 70 C. The slow pulses, which set abstol to
   1e-15 for their trip, still fail it at ff, 3.6 V, 70 C, so the cause in the
   circuit is still open. Two causes were ruled out:

   * The bias has one smooth solution. A DC sweep of IBIAS from 100 nA down
     to 1 nA in the whole circuit moves every bias node continuously, and
     ends on the point that the current DAC alone solves from scratch
     (PBIAS 3.316 V, VCASC 1.852 V, VOFF 2.479 V, VF 1.733 V, VG 3.118 V).
     The current DAC alone converges from scratch from 10 uA to 1 nA
     (``benches/blocks/idac_op.sp``), so the block has no second solution
     that the stepping falls into.
   * A junction clamp on IBIAS to VSS did not help, and neither did a
     reference cascode gated by VSS in place of VCASC. The reference cascode
     is a closed switch in both cases (4 uV across it at 1 nA).

   The failure needs the current DAC to be coupled to the rest of the
   generator. The whole circuit converges at 1 nA when RAMP of the current
   DAC is taken off the capacitor DAC, precharge switch and comparator (2 kohm
   to VSTART instead), and also when the code inputs of the current DAC are
   tied to VDD instead of the level-shifter outputs that also drive the pulse
   latch. Both cut the loop from RAMP through the comparator, the pulse latch
   and the precharge switch back to RAMP. At 1 nA the 127 units give that
   loop only 127 nA, so a partly open precharge switch can hold RAMP near
   VSTOP with the comparator and latch in their linear regions. A DC sweep of
   VDD at 1 nA fails near 0.62 V, where IBIAS and PBIAS are still near -6.4 V
   because the ideal bench sink has no compliance while the reference is
   starved. At 300 nA the whole circuit converges from scratch at this corner.

Off level at power-up
   At ss_cold the middle range of ``benches/idac_startup.sp`` ended three of
   its four cases with 1.5 to 66 nA on RAMP instead of 12.7 uA, and at tt the
   slow range carried almost no current for the first 2 ms (revision
   01c0426). This was not the stuck bias state, because VCASC sat at its level
   and the reference conducted. The VOFF capacitor returned to VSS, so VOFF
   started at 0 V and only the 2u x 1u source copy charged its 3 pF, at a
   fraction of a unit current. Until VOFF passed VCASC, the VSTART-side
   cascodes had the larger gate drive and took the unit currents. In the
   middle range at ss_cold VOFF was still at 1.86 V, below VCASC (2.04 V),
   70 us after the supply.

   The VOFF capacitor now returns to VDD, so VOFF starts at the supply and the
   diode chain pulls it down to its level. Its level, and with it the RAMP
   leakage, is unchanged. The slow range went from 5.89 ms to 1.60 ms at
   ss_cold (revision 03829c7). The fast range was already within its limit
   at ss_cold (2.0 us).

Cascode level at power-up
   With VOFF corrected, VF still held back the middle range (40.8 us at
   ss_cold, 28.1 us at tt, revision 03829c7). Its divider of three 1u x 20u
   diodes carries only 2.3 nA at ss_cold and 3.0 V, and it charged the 30 um
   MIM capacitor from VSS for more than 60 us. VCASC followed VF up, every
   source drain rose with it, and the Cgd of 127 sources pulled PBIAS up by
   about 0.6 mV, which is 2 % of the current at 100 nA.

   The VF capacitor now returns to VDD, so VF starts above its level while the
   VDD-referred follower sets VCASC, and the divider diodes are 1u x 5u
   (10 nA at ss_cold and 3.0 V, 320 nA at ff_cold and 3.6 V). VF then
   settles within about 7 us at tt. The capacitor still holds VF during code
   steps, and the middle-range code step of ``benches/blocks/idac_code_step.sp``
   settles to 0.1 % in 2.63 us at tt (revision d7815be) against 2.70 us at
   revision 01c0426. At tt the middle range got 2.5 us slower (30.6 us
   against 28.1 us), because VF rising from below had pulled the current
   down while the gate line brought it down from above, and the two errors
   partly cancelled.

Gate line settling
   A diode reference sets how fast the RAMP current can settle, whatever the
   other bias nodes do. Near its final value PBIAS settles with the time
   constant of the line capacitance over the reference transconductance, and
   from a large error it needs at least 4.6 time constants to come within 1 %.
   The capacitance is mostly the gate of 128 unit sources, whose area is set
   by mismatch, plus the comparator's tail boost, the follower load, the
   source copies and the 2 pF that the start-up bench places on IBIAS.
   ``benches/blocks/idac_gate_line.sp`` gives at tt (revision d7815be):

   ======  ===========  ========  =============  =============  =====
   IBIAS   Capacitance  gm        Time constant  4.6 constants  Limit
   ======  ===========  ========  =============  =============  =====
   10 uA   16.3 pF      48.9 uS   0.33 us        1.54 us        10 us
   100 nA  11.5 pF      2.18 uS   5.28 us        24.3 us        10 us
   1 nA    9.9 pF       25.2 nS   393 us         1.81 ms        1 ms
   ======  ===========  ========  =============  =============  =====

   The middle and slow rows cannot be met with a diode reference. The
   start-up figures at revision d7815be are:

   ========  =========  ===========  =========
   Corner    Fast       Middle       Slow
   ========  =========  ===========  =========
   tt        1.82 us    30.6 us      1843 us
   ss_hot    2.30 us    33.0 us      2184 us
   ss_cold   2.04 us    29.5 us      1612 us
   ff_cold   1.94 us    29.4 us      1649 us
   ========  =========  ===========  =========

   The slow range sits on its bound (1.81 ms at tt). In the middle range the worst case is
   the 100 us supply ramp with IBIAS present. Its figure counts from 90 % of
   the supply, so it includes the last 10 us of the ramp, during which the
   2 pF on IBIAS draws about 60 nA from the reference and leaves the current
   60 % high.

Comparator
----------

Fast delay at ss_hot
   The first cut took 2.0 ns at ss_hot with a 100 mV/ns ramp, because the
   off-side drain starts at VDD and slewed 1.3 V through large loads in strong
   inversion. Smaller loads at minimum length, an 8-finger input pair, a skewed
   output mirror and a 34 uA tail from NBIAS brought it to 1.39 ns
   (``benches/blocks/comparator_delay.sp``).

Hysteresis at ff_cold
   With a cross-coupled to diode load ratio of 1.9 the hysteresis was 21 mV at
   ff_cold, because the weak-inversion pair's hysteresis scales with absolute
   temperature. A ratio of 2.0 gives 27 mV at ff_cold and 36 mV at ss_hot.

Narrow input pair
   A 16 to 24 um pair went into moderate inversion, which raised the
   hysteresis to 64 mV and slowed the trip, so the pair stays at 40 um.

Start-up pull-up current
   The start-up pull-up drew 0.9 uA with L = 50 um. L = 100 um cuts it to
   0.4 uA.

Other cells
-----------

Down-shifter skew
   A single hv inverter on VDDL followed by an lv inverter skewed rising against
   falling by -0.35 to -0.49 ns, because the VDDL stage switches near 0.4 V of
   the 3.3 V input edge with only VDDL of gate drive on its pull-up. An hv
   inverter on VDD now comes first, so the VDDL stage sees sharp edges. The
   skew is within 0.1 ns at every corner (``benches/blocks/ls_down_delay.sp``).

Capacitor DAC layout
--------------------

Bottom-plate nets split by the slices
   Each half-column of 8 units has its own 8 switch fingers and no wire to
   the other half-columns of its bit, so LVS found 16 bottom-plate nets for
   bit 7 where the schematic had one. The schematic was split into the same
   32 slices (units and switch width per slice), which keeps the total width
   of every code switch.

Generator instance reused
   A second ``magic::gencell`` call with the same instance name changed the
   capacitor cell into a transistor and failed with "Mos length must be
   >= 2.00 um". Every kit cell is now generated in its own scratch cell.

Precharge switch offset
   The precharge vias were first placed 0.46 um off the origin of the
   generated device, so the drain vias missed the pads and the gate line
   shorted to a drain. The pads are now placed from the measured geometry of
   the generated cell.

Guard ring too close to the gates
   The generator's guard ring around the 2 um fingers failed pSD.j and
   pSD.j1 (16 each). A separate substrate tie strip is placed 0.9 um below
   the gates instead.

Generator via pads
   The generator's Via1 pads (0.2 x 0.44 um) failed M2.d, and they sat
   0.105 um from the Metal2 gate strap (M2.b). The generator's vias are
   turned off. Only the drains get a via stack, with 0.75 um tall pads.

Gate vias on the strap
   The Metal1 gate strap of the generated devices is 0.16 um tall, so the
   gate Via1 failed V1.c and V1.c1. A Metal1 patch around each gate via
   fixes both.

Dummy tabs
   The TopVia1 that ties each dummy bottom plate to its top plate had
   0.28 um of TopMetal1 enclosure (TV1.d needs 0.42 um). The tabs are
   0.4 um longer.

Lane coupling and DNL
   The first extracted array gave 0.665 LSB at the 63 to 64 step
   (``benches/capacitance.sp``, tt). The single lane of each half-column ran
   0.3 um from the next column's plates, which coupled neighbouring slices by
   9.6 fF. Moving that lane next to its own plate and widening the pitch to
   12.0 um gave 0.32 LSB, now at the 3 to 4 step, because the lanes of bits 1
   to 3 were 0.3 um apart and added about 6 fF per unit to bits 1 and 2.
   Lanes 0.7 um apart on a 12.4 um pitch give 0.21 LSB.

Capacitance bench
   The first runs stopped at "indexing a scalar" and then at "Complex data
   cannot be used to fill an array of real data", because a control vector
   named ``frequency`` was shadowed by the frequency vector of the ac plot.
   Both runs ended without a DNL figure, as they should.

Extracted switch count
   Every code switch was drawn with one 0.5 um gate finger per unit and the
   precharge switch with 16 fingers. The extraction keeps every finger as its
   own transistor, so the extracted cdac held 271 transistors, and every
   whole-circuit bench simulates it. Each code switch is now a single finger
   with 0.5 um of width per unit (4 um for a half-column of bits 4 to 7, 0.5
   to 2 um for the small bits of columns 7 and 8), and the precharge switch
   has two 16 um fingers around one drain. The extracted cdac has 39
   transistors. The width per unit and the capacitor placement are
   unchanged. The figures below are for revision f024991 against 01c0426.
   The DNL moved from 0.230 to 0.228 LSB (``benches/capacitance.sp``,
   extracted cdac, ff_cold) and the area fell from 46226 to 43964 um2. The
   taller switches raise the largest substrate tie distance from 7.97 to
   11.47 um (``scripts/layout_rules.py`` on the drawn cdac). The trim bench
   at tt ran in 157 s against 256 s, with the same trimmed code 190, an
   error of 0.514 % against 0.511 % and about 1,200 accepted steps a pulse
   against 1,190.

Capacitor DAC lanes, bench supply and VSTART bars
-------------------------------------------------

Stale layout after a script error
   With an undefined variable in a copy of ``layout/cdac.tcl``, Magic printed
   "Error parsing", exited 0 and left the old ``build/layout/cdac.gds`` in
   place, so DRC, LVS and the DNL judged the old drawing. The build now
   removes the layout first, the script writes ``cdac_partial.gds`` and
   prints a last line, and make renames the file only when the log holds no
   error and that line. In a scratch copy of the tree the same error now stops
   ``make layout`` with "Magic reported an error in layout/cdac.tcl" and no
   layout, and a script cut short by an early ``quit`` stops it with "did
   not finish".

Capacitance bench supply
   ``benches/capacitance.sp`` set its own vdd of 3.3 V after the corner
   header, so the code gates saw 3.3 V at every corner. The line is gone and
   the bench prints the gate level. The DNL did not move in its six printed
   digits (revision db23541), because even at 3.0 V the switches'
   on-resistance is far below the 1 MHz test impedance.

Small-bit lanes
   The units of bits 0 to 3 carried 3.2 to 6.9 fF of bottom-plate wire
   against 1.44 fF for bits 4 to 7, and the lanes of bits 1 to 3, 0.7 um apart
   on Metal5, coupled by 6.4 and 8.7 fF. With that coupling deleted from the
   extracted netlist by hand, the DNL at tt fell from 0.207 to 0.091 LSB, and
   with the wire of bits 0 and 1 also cut to the large-bit value it fell to
   0.059 LSB. Odd lanes on Metal3 cut the coupling to about 2 fF, but a lone
   Metal3 lane has more fringe capacitance to the substrate than a Metal5
   lane between plates, and bit 3's wire to VSS rose from 9.4 to 15.9 fF. The
   DNL rose to 0.294 LSB, and to 0.251 LSB with lane 2 alone on Metal3. Equal
   wire for each unit would need shorter small-bit lanes, which breaks the
   common centroid, or dummy wire on the 240 large-bit units, about 0.45 pF
   more at code 0. Lanes of 0.2 um instead of 0.3 um gave 0.196 LSB and are
   kept, and the layout script, the schematic and the datasheet now say that
   only bits 4 to 7 are wired alike.

VSTART bar drop
   Each switch row's VSTART bar was 0.3 um of Metal1 over 221 um, fed from
   its right end, and the riser to the port was 0.6 um wide. With 110 mohm/sq
   and 0.64 mA spread over the lower row, the bottom plates rose by 29 mV on
   average and 37 mV at the far end, a third of it in the riser. The
   extraction holds no wire resistance, so no bench showed it. Bars of 3.0 um
   and a 5.0 um riser, in room that Metal1 did not use, give 3.1 and 3.8 mV at
   the same area, with DRC, LVS and the rule script clean.

Current DAC array layout
------------------------

Metal2 and Metal4 minimum area
   The first drawing of ``layout/idac_array.tcl`` failed M2.d 317 times and
   M4.d 6 times. The Metal2 pads under the VDD via stacks (0.2 x 0.3 um) and
   the short RAMP taps were below the minimum area, and so were the edge
   lines that serve a single row. The pads are now 0.75 um tall, every tap is
   at least 0.8 um long and every edge line at least 0.8 um long.

Antenna ratio of the capacitor DAC's small bits
   The kit's antenna deck, which the sign-off does not run, found three
   small-bit code switches of the capacitor DAC over Ant.b, with Metal3
   ratios of 305, 305 and 605 against 200. Every Metal3 gate bus of a bit
   ran the whole switch row, so bit 0 carried two full buses on one
   0.225 um2 gate. Each bus now ends 0.3 um past its last gate, and a half
   of the array with no switch of a bit has no bus of that bit. The ratios
   fell to 158 and 159 with no new device, so the schematic and the DNL are
   unchanged (0.196 LSB at tt, 0.216 LSB at ff_cold). An antenna diode was
   not used, because the kit's ``dantenna`` leaks about 10 nA at 3.3 V in
   its model.

Antenna bench without the cell's netlist
   The sign-off refused the first antenna bench with "the command of bench
   antenna never read $SIGNOFF_NETLIST". ``scripts/antenna.py`` now takes
   the cell's netlist and checks that it defines the top cell, as the rule
   script does. The kit's deck exits 1 both on violations and on a failure,
   so the script judges the run by the deck's last log line and its report,
   not by the exit code.

Linearity bench on the extracted array
   The first linearity bench solved all 128 codes. From the default start,
   Newton overshot PBIAS to a NaN and gmin stepping took about 600
   iterations a code, which a nodeset on PBIAS, VCASC and VOFF brought to
   about 45. ngspice 45 falls back to a transient when an operating point
   fails, and in one trial that returned 12.1 uA at code 64 instead of
   6.32 uA, so the bench switches the fallback off with ``optran`` and reads
   a sentinel value unless the point solved. A failed point still leaves a
   new, empty plot, and a vector first made in an operating point's plot is
   lost when that plot is destroyed. The loop variables are therefore made
   in the constant plot first. Even so, 128 points took 3.5 minutes a
   sample on the extracted array, about 70 minutes of CPU for the 20
   samples of the row. The bench now solves code 0, each bit alone and four
   full codes (63, 127, 85 and 42), builds every other code from the bits'
   steps and fails when a full code differs from the sum of its bits by
   more than 0.005 LSB. On the extracted array at tt the four full codes
   agree with their sums within 2e-6 LSB, and a run takes 44 s with its
   extraction.

Ramp capacitance of the drawn array
   With the array extracted, the fast bench at tt predicted a trimmed code
   of 183 where the schematic array had given 190, and the untrimmed width
   error of code 127 rose from 7.55 to 11.1 % (``signoff sim
   signoff/pulsegen.toml fast --corner tt``, revision d808c1c with the
   merged and the unmerged extraction, against revision 55a74c5). Magic's
   extraction put 319 fF of wiring on RAMP, 220 fF of it to VSTART, whose
   Metal3 track ran beside the RAMP track at 0.22 um in every row. RAMP now
   runs on Metal4, one minimum-width line on the shared edge of each pair of
   rows with no neighbour on its layer, the Metal3 track under it is left
   empty, and each unit's RAMP tap rises straight over its drain column, which
   removes a Metal1 strap that ran under the VSTART track. The RAMP edge line
   is the outermost one at its side, with 1.06 um to the next. The extracted
   wiring on RAMP fell to 101 fF (29 fF to VSS, 17 fF each to X6 and VSTART)
   in the same area. Putting VSTART on the empty Metal3 track gave 143 fF,
   because that track lies beside the Metal4 line's via pads.

Reference tap after the RAMP move
   With the RAMP tap moved over the drain column, the reference unit's tap
   down to PBIAS crossed the X strap and LVS found PBIAS shorted to XREF. The
   reference's tap now jogs on the empty Metal3 track to the old tap column.
   The first jog's Metal2 end came within 0.165 um of the facing row's RAMP
   tap (M2.b, 0.21 um) and was shortened to the via.

Gate line kicked by a code step
   The first clean-clone CI run with both arrays extracted (revision 329af27)
   failed the main function at every corner. The pulse triggered 100 ns after
   the current code changed from 63 to 64 was shorter than the settled one by
   0.80 % at tt, 0.57 % at ss_hot, 0.64 % at ss_cold and 1.12 % at ff_cold,
   against 0.5 %, where the schematic array had given 0.09 % at tt.
   ``benches/blocks/idac_code_step.sp`` with the extracted array showed why.
   PBIAS fell 4.9 mV during the change and was still 1.7 mV low 0.5 us later
   (schematic 0.6 and 0.07 mV), which at 100 nA left the RAMP current 3.8 %
   high, and the reference restores the gate line only with its time constant
   of about 5 us. The GR and GS tracks on Metal3 ran over the source gates,
   so GR6 coupled 18.9 fF into PBIAS and GS6 1.8 fF, and a code change left a
   net charge on PBIAS. VOFF also fell by 0.32 V (0.1 V in the schematic),
   because its 45 um hold capacitor now charged the tracks as well as the
   cascode gates, and the gate lines at the off level pulled PBIAS down
   through their coupling until VOFF recovered.

   Laying each bit's GR and GS tracks side by side was tried first. It
   balanced their coupling into PBIAS (16.9 and 20.1 fF for bit 6) but
   coupled the two tracks by 191 fF, which doubled the charge taken from
   VOFF, and the current 100 ns after the change was further off (+9.5 %
   against +7.4 %). The source columns' Metal1 now covers both gate fingers
   of every unit up to the gate ends, which cut GR6's coupling into PBIAS to
   2.0 fF and the net charge of the 63 to 64 step from 8.2 to 0.9 fC, and
   the VOFF hold capacitor is 100 um square, a MIM that fits over the current
   DAC array. In the block bench the current 0.5 us after the change is then
   0.4 % high and after 2 us 0.14 % (schematic 0.2 and 0.12 %). The covering
   Metal1 raises PBIAS's wiring to VDD from 0.63 to 0.97 pF, 3 % of the gate
   line.

Step collapse at ss_cold
   With the source gates covered and the larger VOFF capacitor, the
   clean-clone CI run of revision c9db420 lost every ss_cold run that ends a
   middle-range pulse on the trim fit's capacitor codes: the trim and fast
   benches at 1.266 us and the model bench's transistor deck at 1.087 us
   stopped with "Timestep too small ... trouble with node xdut.site0_mux",
   the unselected site's mux output. The same deck, copied out of that run
   and run alone, failed the same way with the charge tolerance at its
   default of 1e-14 C and also with itl4 raised to 100, abstol at 1e-13 or
   gmin at 1e-15, and finished with chgtol at 5e-15 or below (middle width
   0.99700 us at code 172 in 1,620 steps). Every whole-circuit run now takes
   chgtol 5e-15 from the sign-off configuration. At 1e-16, the value that the
   slow bench sets for its own pulses, the fast bench took twice the steps
   (2,950 against 1,365 a fit pulse at tt). The same tt deck gave 1,364 steps
   at the default and 2,197 at 1e-15, with widths within 0.002 %.

Operating-point count
   ``benches/op.sp`` added one to its count after every ``op``, whether it
   converged or not, so its row could not fail. It now switches ngspice's
   transient fallback off and counts a range only when that range's own plot
   holds the solved RAMP. ``tests/test_op_count.py`` runs it on a stand-in
   with no solution at 100 nA, which counts 2 ranges. Every range of the
   clean-clone CI run of revision dee9460 had converged without the fallback.

Whole generator
---------------

Parameter named after a subcircuit
   A bench parameter called ``idac`` was not found by ngspice because a
   subcircuit has the same name. Bench parameters are now ``idac_code`` and
   ``cdac_code``.

Supply without a bypass capacitor
   Fed from 0.5 ohm alone, the whole circuit stopped with "timestep too small"
   at the first comparator trip. The bench supplies now carry a 1 nF bypass
   capacitor, as a bench supply does.

Time step at the comparator trip
   With the extracted cdac, a 2 ns step cap (0.2 % of the ramp) no longer
   held: the whole circuit stopped with "Timestep too small" at some trips or
   about 30 ns after them, where the arm flag returns, and the node named in
   the log moved between runs (the bench VDD, the driver's stage 3 output, an
   inner gate node of the driver). Each of these events ends in a
   regenerative flip (the Allstot stage, the pulse latch, the arm latch). The
   Allstot stage approaches its trip slowly: its node X falls by 0.6 V over
   the last 0.7 us of a code 16 ramp. The truncation-error control left the
   step at the cap right into the flip, Newton failed there, and every cut by
   8 failed too until the step collapsed.

   Nine pulses of the trim (code 127 at capacitor codes 165, 187, 188 and
   205, and codes 16, 31, 32, 63 and 64 at 188, tt, extracted cdac) were run
   with each remedy. Failures out of nine:

   ==========================================  ========  ===============
   Integration and tolerances                  Failures  Accepted steps
   ==========================================  ========  ===============
   gear order 2, 2 ns cap                      3         1,000 to 1,240
   trapezoidal, 2 ns cap                       4         730 to 1,090
   backward Euler, 2 ns and 10 ns cap          0         2,700 to 3,270
   gear order 2, trtol=1, 2 ns cap             0         1,600 to 1,740
   gear order 2, trtol=1, 10 ns cap            0         1,170 to 1,210
   ==========================================  ========  ===============

   Tighter charge and current tolerances (chgtol 1e-15 or 1e-16, abstol
   1e-15) and gmin of 1e-15 each cured some of these trips and failed others.
   With the default trtol of 7, the local error estimate lets the step grow
   while the slow approach looks smooth. ``trtol=1`` makes the step follow
   the acceleration before the flip. Every simulation of the configuration
   now runs gear order 2 with ``trtol=1``, and the middle range caps the step
   at 1 % of the nominal width (10 ns at code 127, 80 ns at code 16). The
   widths of the nine pulses agree within 0.01 % across the passing rows of
   the table. ``make step-check`` runs each bench with its cap halved.

   The main bench still stopped once with a 10 ns cap, at ss_cold, at the end
   of the pulse whose trigger is held high for 3 us (5.66 us, trouble with
   the driver's stage 3 output), while tt, ss_hot and ff_cold passed. With a
   5 ns cap the same deck finished (16,103 accepted steps for the whole
   sequence), so the main bench caps its step at 5 ns.

Wrong width without an error
   A trial with trtol=20 and a 10 ns cap gave a width 1.4 % short at
   capacitor code 165 (0.875 us where a 1 ns cap gives 0.8875 us), with no
   error printed, because the trip came early inside a coarse step. A
   setting that lets a run finish is therefore not enough: the widths of the
   table above were compared as well, and ``trtol=1`` is set for every run,
   not only where a run stops.

Unbounded tunnel-junction model
   The bench model of the tunnel junction overflowed ``sinh`` during Newton
   steps far from the solution. Its argument is now clipped. The
   ferroelectric capacitor model switched with hard thresholds, which broke
   the operating point when it started from a fixed state; its thresholds are
   now smooth and its state starts at 0.

RAMP leakage hidden by the capacitor series resistors
   Held at 1.85 V, the capacitor DAC read 78.6 pA into RAMP at ff and 70 C
   with its precharge switch showing 56 fA, and the reading changed sign from
   one RAMP level to the next. The 55 mohm series resistor of each of the 255
   cap_cmim units rounds to a few pA at a node near 2 V, whatever abstol is.
   The leakage benches now hold RAMP at the ground node and move VSS, VDD and
   the references to minus the RAMP level, which gives -0.03 to -0.06 pA for
   the capacitor DAC (``benches/blocks/idac_leak.sp``, ``benches/slow.sp``).
   The old slow bench also lost its figure because a vector made after one
   ``op`` is gone after the next, so the figures now pass through variables.

Time step at the slow-range trip
   The slow bench stopped with "timestep too small" at the comparator trip of
   the code 127 pulse (tt at 70 C, 115.01 us, 898 accepted steps). A run that
   kept the last points shows the cause. The step stays at its 0.2 us cap
   while RAMP crosses the comparator's linear region at 10 mV/us: over the
   last 3 us the comparator's X node falls by 0.38 V, its output node OB
   starts to fall and the supply current rises from 44 to 50 uA, and none of
   it cuts the step. The next step lands inside the regenerative flip, Newton
   fails, and each cut by 8 fails again down to 2.5e-19 s. At those steps the
   1 nF bypass capacitor has a companion conductance above 1e9 S, so ngspice
   names vdd.

   The slow pulses now run with ``chgtol=1e-16 abstol=1e-15`` set in the
   bench's control block, which makes the step follow the few fC on the
   comparator's inner nodes before the flip. A ``reset`` restores the options
   of the netlist, so the first version of this cure, set once before the
   resets, never reached the pulses, and code 1 still stopped at its trip
   (tt, 70 C, 12.06 ms). The options are now set after each reset. They also
   matter for the width: a code 1 pulse with the default tolerances and a
   5 us cap ended at 11.83 ms, and with the tight tolerances and a 25 us cap
   at 12.05 ms (tt, 70 C, scratch runs on the same netlist), against 127 times
   the code 127 width of 12.14 ms.

RAMP leakage bench apart from the whole circuit
   The slow bench first measured the RAMP leakage in a second copy of the
   current DAC, capacitor DAC and comparator inside the whole-circuit deck.
   With the tolerances of the slow pulses, that deck's operating point at
   1 nA and 70 C failed every stepping method at tt. The leakage is now
   measured in ``benches/leakage.sp``, which holds only that copy and runs at
   every corner at 70 C. Its operating point at RAMP 1.0 V still fails at tt
   (row ``ramp_leakage``, listed as open); ss_hot, ss_cold and ff_cold
   converge and give 8.0, 8.0 and 20.4 pA. The next note gives the cause
   and the fix of the tt failure.

Gate-only sources in the leakage bench
   After the current DAC's bits became single instances with a multiplier,
   the leakage bench at tt and 70 C failed every stepping method at all three
   RAMP levels and fell back to a transient start. The failing test was on
   the branch currents of the two voltage sources that drive only gates: the
   comparator threshold (VSTOP) and code bit 0 through its 2 kohm. Such a
   branch carries next to no current, so its convergence test reduces to
   abstol alone (10 fA), and Newton did not hold it there at 1 nA. Both
   inputs are now Norton sources (a current into 1 kohm and 2 kohm), which
   leave no branch current to converge. Every operating point then converges
   through dynamic gmin stepping, and the leakage at RAMP 0.8 V, code 0 is
   8.459 pA both ways. With revision 54ba466 (schematic blocks, extracted
   cdac), ``ramp_leakage`` is 8.46 pA at tt and 7.90 pA at ss_hot.

Slow-range operating point at ff_cold
   The slow pulses' operating point at ff_cold and 70 C failed. The same
   class of current unknowns makes it fail at ``abstol=1e-15``: the code
   and select sources of the pulse fixture, and the branches of the kit's
   rppd model in the current DAC's gate strap and the edge detector's delay
   resistor, none of which carries DC current. With all of them removed
   (Norton sources, plain resistors) it converges at capacitor code 205. At
   the code 211 that the trim fit picks at ff_cold it fails even with the
   netlist's own tolerances, so the capacitor DAC's floating bottom plates
   (bits at 0, held only by leakage) take part as well. With the strap as a
   plain 300 ohm resistor and code 255 it converges at the tight tolerances
   (scratch operating-point runs at ff_cold, 70 C, 1 nA, revision 01c0426).

   With 1000 operating-point iterations allowed, the operating point at code
   211 converges with the netlist's tolerances and with ``abstol=1e-14``,
   but still not with 1e-15. The slow pulses now run with ``chgtol=1e-16
   abstol=1e-14``. At tt, 70 C (capacitor code 190) code 1 gave 12.3776 ms
   with 1e-14 and 12.3824 ms with 1e-15, 0.04 % apart (scratch runs on the
   sign-off deck). A first cure solved the operating point with the
   netlist's tolerances, stopped the deck's own ``.tran`` 10 ns in and
   resumed it with the tight ones. It worked at ff_cold, but at tt the
   resumed code 1 run never started its pulse although the trigger arrived,
   so it was dropped.

Operating point on the unstable equilibrium
   In the CI run of revision 057a138, mismatch sample 19 of the trim bench
   lost its code 31 pulse: the trigger arrived and nothing happened. The
   operating point of that pulse had RUN at 1.61 V, PRE at 1.53 V and RAMP at
   1.83 V, with RESET at 0.54 V. The loop of latch, precharge switch, ramp and
   comparator has this second equilibrium: the half-open precharge switch
   drops the current DAC's 12.7 uA to hold RAMP just above VSTOP, where the
   comparator half resets the latch. It is unstable, but a transient that
   starts exactly on it stays there, and with 1000 iterations allowed the
   solver can now reach it. The benches now bring VSTOP up from 0 V between
   10 and 20 ns, so the comparator holds the latch reset while the operating
   point is solved and the reset state is the only solution. The same pulse
   then gave 4.0616 us (-0.86 %) with 1,339 accepted steps instead of about
   1,200 (scratch run on that sample's deck). The op bench solves the same
   power-up point.

Slow code 1 against the step cap
   ``make step-check`` at revision 04dbbf6 held every width within 0.003 %
   when the step cap was halved, except the slow range's code 1 pulse. At
   tt and 70 C it gave 12.319, 12.541, 12.424 and 12.470 ms with caps of 25,
   12.5, 6.25 and 3.125 us (3,164 to 8,159 accepted steps), while code 127
   stayed at 98.010 us within 0.003 % at every cap. At code 1 the ramp rises
   at 0.08 mV/us, so 1 % of the width is about 10 mV of RAMP. The
   comparator's tail carries only 8 nA there, and its slow inner nodes near
   the flip are the likely seat of the scatter, which no run has shown yet.
   The ratio error stays between -1.0 and +0.8 % at every cap, against 8 %.
   With reltol 1e-5 instead of 1e-4 the code 1 width at caps of 25 and
   12.5 us was 12.3189 and 12.5400 ms against 12.3186 and 12.5415 ms (tt,
   70 C, capacitor code 189, scratch runs on the sign-off deck of revision
   0887273), so the width follows the cap and not the tolerance. No cure was
   found here, and the scatter is listed as an open item. This is
   superseded by Current DAC wells and the slow-range residue.

Simulation cost over the CI budget
   The clean-clone CI run of revision c04afef took about 55 minutes on 8
   cores and about 300 minutes of CPU, against 30 minutes and 180 minutes.
   The trim bench alone took 11,250 s in its 24 runs. One middle-range pulse
   at tt (capacitor code 190, extracted cdac) cost 35 s of one core for
   1,185 accepted steps, and ngspice's ``rusage`` put 85 % of it in device
   evaluation: 667 PSP transistors, 271 of them in the extracted cdac,
   because each unit's code switch was its own gate finger, and 384 in the
   127 current DAC units of the schematic.

   Each current DAC bit is now one instance of the unit subcircuit whose
   devices carry the bit's unit count as their multiplier (at first the
   instance's own ``m``, now a ``units`` parameter of the unit). The kit divides
   each device's threshold and mobility spread by sqrt(m W L), so the bit
   draws the spread of its units summed. Each cdac code switch is drawn as
   one finger of 0.5 um per unit (39 extracted transistors in the cdac).
   The trim bench at tt took 398 s for nine pulses at c04afef, 300 s with
   only the cdac change, and 157 s with both (revision f024991).
   The trim bench also skips the neighbour of the predicted capacitor code
   when the predicted width lies within a quarter of the fitted step of 1 us
   (see the trim procedure in the datasheet), which saves one of nine pulses
   in about half of the runs.

Operating point iteration limit
   After the cdac switches were drawn as single fingers, the whole-circuit
   operating point at tt, 70 C in the fast range failed dynamic gmin, true
   gmin and source stepping, and the transient operating point after them
   (op bench, both with separate and with joined current DAC units). The
   same deck converged with reltol 1e-3 and with gmin 1e-10, so Newton was
   running out of iterations near the solution rather than finding none. Its
   first iteration reports a singular matrix at the down shifter's inner
   node and the kit resistors warn of their voltage limit while the stepping
   goes on. With ``itl1=300`` the deck converges at reltol 1e-4 in all three
   ranges, and every sign-off run now allows 1000 iterations. The op bench
   then converges in all three ranges at every corner at 0 and 70 C.

Well diode of the current DAC unit
   The kit's MOS model has no well, so the NWell of each unit's steering
   pair, tied to the source drain X, has no junction to the substrate in the
   simulated netlist. The kit's diode for an NWell-type junction
   (``ddnwpsub``, a deep NWell) is refused by the sign-off tool's netlist
   check. The N+ diode (``dantenna``) was tried as a stand-in of 3.4 um x
   3.4 um a unit, but its soft-breakdown fit leaks about 10 nA at 3.3 V
   reverse: with it the slow-range code 127 ran 47 us instead of 98 us at
   ff_cold and 70 C (capacitor code 211, scratch runs on the sign-off deck),
   so it was removed. ``benches/blocks/idac_well.sp`` runs the kit's
   ``ddnwpsub`` on one unit's X at ff, 70 C: 9.3 fF and 14 pA. The leakage
   is 1.4 % of a 1 nA unit, but the reference unit has the same well on the
   same X voltage, so the output units lose what their sources gain and the
   error cancels to first order. This is superseded by Current DAC wells and
   the slow-range residue.

Current DAC wells and the slow-range residue
--------------------------------------------

Well diode refused by the sign-off run
   The NWell of each unit's steering pair sits on its source drain X, so its
   junction to the substrate loads X. The kit's diode for it (``ddnwpsub``)
   in ``idac_unit`` runs in ``signoff sim``, but ``signoff run`` of a
   configuration holding only the leakage bench stopped with "the schematic
   of idac_unit has no .subckt ddnwpsub, which idac_unit uses" (scratch run
   on revision 686abdf with the wells added as ``ddnwpsub``), because the
   sign-off tool's list of kit devices does not hold ``ddnwpsub``. It holds
   the kit's isolation box (``isolbox``), whose NWell junction is the same
   ``ddnwpsub``. Every well is now an ``isolbox`` with its inner P-well tied
   to the well, which leaves that junction alone, and the same run passed.
   The unit has a substrate port, tied to VSS in the current DAC, and the six
   bias-block wells on their own sources (N1, VCASC, T2, VF, VOFF, XO) got the
   same. Each well is the smallest that the kit's rules allow around its
   devices (4.86 x 2.97 um for a steering pair).

Operating point broken by the isolation-box stand-in
   The isolation box brings its inner P-well diodes with it, each with a
   series resistance of 50 to 500 kohm and so an internal node of its own.
   With these on every well the whole-circuit operating point failed in
   three of 28 trim runs of the clean-clone CI run of revision 5434bb3 (ss_cold
   at current code 31, ff_cold at 63, mismatch sample 9 at 16): gmin
   stepping, source stepping and the transient start all gave up. The same
   three operating points converged with the wells left out and with plain
   ``ddnwpsub`` diodes (scratch decks from those runs). The sign-off run
   accepts ``ddnwpsub`` in the hand-written level above, so each well's node
   is now a port of its cell (X of the unit, N1, T2, VF and XO of the bias
   block), and the diodes sit in ``src/idac.spice``.

Well leakage made by gmin
   With the wells in, the slow range's code 127 got 1.1 % shorter and its
   code 1 ratio moved from +0.03 % to +0.76 % (slow bench, tt, 70 C, revision
   1f59aaa with and without the wells). At ff and 70 C a unit's well read
   13.5 pA at 3.32 V and 8.4 pA at 2.06 V, and 64 units in one diode only
   19 pA. ngspice puts gmin (1e-12 S) across every diode junction, and the
   kit's diode has four, so the figure was 4 gmin x V whatever the area. The
   reference's well then lifted every unit by about 12 pA, while each bit
   lost a single well's 8 pA rather than one a unit. With gmin at 1e-15 a
   unit's well leaks about 0.2 pA (``benches/blocks/idac_well.sp``), and the
   slow bench sets gmin to 1e-15 with its other tolerances.

Slow code 1 against the step cap
   The scatter of the slow range's code 1 width with the step cap (Whole
   generator) came from the solver's residue on RAMP. Each of the 324
   cap_cmim units of the extracted capacitor DAC carries a 55 mohm series
   resistor, about 5,900 S on RAMP in all. In double precision that leaves a
   current residue on RAMP of tens of pA (RAMP leakage hidden by the
   capacitor series resistors), which changes with the step, against the
   1 nA of a code 1 ramp, while the 127 nA of code 127 hide it. The capacitor DAC is now simulated from
   Magic's extraction with the units of each slice merged into one cap_cmim
   of their summed area and perimeter (``make cdac_merged``,
   ``scripts/merge_mim.py``), which keeps the capacitance and each slice's
   mismatch, and leaves 38 resistors. The code 1 width at tt and 70 C, cap as
   set and halved (slow bench, schematic blocks, wells in from revision
   1f59aaa):

   ======================================  ===========  ===========  ========
   Capacitor DAC view                      25 us cap    12.5 us cap  Change
   ======================================  ===========  ===========  ========
   Magic's extraction (revision 686abdf)   12.3186 ms   12.5415 ms   1.81 %
   Merged slices (revision 1f59aaa)        12.4030 ms   12.4039 ms   0.007 %
   Merged slices, gmin 1e-15 (094736d)     12.4470 ms   12.4479 ms   0.007 %
   ======================================  ===========  ===========  ========

Model agreement after the wells
   With the wells, the model bench at tt found 243.4 fF of fixed RAMP
   capacitance against 177.6 fF without them, and its agreement went from
   0.36 % to 0.74 % (model code 188 against 189; model bench, tt, revision
   094736d with and without the wells). The fixed capacitance is taken from
   the code 0 ramp, which crosses 1.0 to 1.5 V in 28 ns. At that speed the
   cascode sources cannot hold X, and the drain junctions of the RAMP-side
   cascodes, now loaded by the well junction on X, add to RAMP. In a 1 us
   pulse X follows, and the trim bench's fit widths moved by only 0.1 %
   (slow bench fit at capacitor code 165, tt). The row still holds against
   its 2 %, and a fixed capacitance taken from a slower ramp would remove the
   bias.

   The same model bench fitted the slow range's bits 2.3 % high with the wells
   in, against 1.2 % without them, because its current bench ran at the
   default gmin (Well leakage made by gmin). At gmin 1e-15 the slow bits read
   0.95 to 1.21 % high (model bench, tt, revision b73e26e), but that bench's
   operating point then failed at ss_cold in the clean-clone run of revision
   f3e25f6, where its current DAC had no wells, and failed again there at
   the default gmin (revision 5c74f1c, 1 nA, code 1, RAMP 1.9 V). With the
   wells and gmin 1e-15 it had converged at every corner in two clean-clone
   runs, so that bench switches the wells in as the slow bench does.

Model
-----

Ramp start at code 0
   The first fit took the ramp start as a fixed shift of the start level, and
   at capacitor code 0 it came out at -82 mV. The RAMP waveform of the code 0
   run shows why: RAMP drops from 0.801 to 0.714 V while PRE falls, which is the
   channel charge of the opening precharge switch on about 0.65 pF. A fixed
   shift would have moved the middle-range width at code 189 by 8 %, so the
   model now carries the charge (-54 fC at tt) and divides it by the ramp
   capacitance, which gives -4.3 mV at the trimmed code.

Precharge switch drop in the fast range
   With the charge alone, the model's fast-range code 127 was 11.3 ns against
   10.3 ns from the fast bench at tt. Between pulses the ramp current flows to
   VSTART through the closed precharge switch, and 1.27 mA on its 58 ohm lifts
   RAMP by 74 mV, 7 % of the swing. The model bench now measures the switch in
   ``cdac_bits.sp`` and starts the ramp from VSTART plus that drop, which gave
   10.58 ns. The 3 % that remains in the fast range was not traced.

Width sweep of the model
   The model's width sweep stopped at fast-range code 68 without its last
   line. The testbench waited 20 ns with TRIG high before waiting for the end
   of the pulse, and pulses shorter than that ended unseen. It now waits for
   both at once.

Model series resistance and trim search hangs
---------------------------------------------

Fast range 3 % long in the model
   The model read 10.58 ns at fast code 127 against 10.30 ns on transistors
   at tt. An AC run of the cdac showed a series resistance that is flat from
   0.1 to 10 MHz (18.7 ohm with 12.2 pF at code 189, extracted cdac, tt),
   mostly the code switches. The ramp current flows through it, so RAMP steps
   up by I x R when the precharge switch opens and stays that far ahead of
   the capacitors, and the comparator trips about R x C (0.23 ns) early.
   ``cdac_bits.sp`` now also reads the real part of the impedance at code 0
   and with each bit alone. Each bit adds its own R x C squared, so the model
   gets each bit's series resistance and ends the charge I x R short of the
   trip point. The model bench also runs fast code 127 on transistors. At
   revision 070dd05 the fast range agreed within 1.0 to 1.5 % at the four
   corners, against 2.5 to 5.1 % with the same parameters and no series
   resistance. The rest was not traced.

Model pulse at current code 0
   At IDAC code 0 the model started a pulse that never ended, and it then
   ignored every later trigger. The circuit holds the latch reset at code 0,
   so no pulse starts. The model now ignores TRIG while the code is 0.

Trim search hung without a whole pulse
   With PULSE_LV held high the search stayed in HIGH with its counts
   saturated, and with no pulse it waited in ARMED, in both cases with busy
   high and start ignored. Each trial now has a time-out of 16,383 cycles
   that ends the search with the error output, and start restarts the search
   from any state.

Runt added to the next pulse
   A 1 ns runt across a falling clock edge left a falling-edge count of 1 in
   ARMED, so an exact 1 us pulse counted 401 and its bit was dropped. The
   falling-edge count is now held at zero while the logic is armed and the
   falling-edge synchroniser reads low. The rising-edge count is held the same
   way.

Reset test blind to the state reset
   With the state left out of the reset, the RTL reset test still saw no
   unknown output, because the unknown state falls into the default branch
   and goes to IDLE. The reset test now also runs on the netlist that Yosys
   maps to the kit's cells, where the same slip gives 52 unknown output bits
   (planted fault ``missing_state_reset``).

Testbench hang on a stuck plant
   With the old code 0 behaviour of the model the testbench waited for the
   end of a pulse that never came, and the run did not finish. Every wait for
   PULSE_LV to fall is now bounded by one time-out, and the whole run stops
   with an error after 5 ms of simulated time.

Flow
----

Slow corner at maximum RC
   The flow timed both corners on the one nominal extraction of the stock
   flow. Timed on its own extraction with the kit's maximum-RC rules, the
   slow corner missed setup by 0.103 ns on the half-cycle path from the state
   register into the falling-edge counter (``bash flow/run.sh`` with the
   flow of revision 8192924, its margin still at 0.1 ns, and the older
   logic). With the flow's setup margin raised from
   0.1 to 0.3 ns the repair closed it, and with the present logic the slow
   corner at maximum RC has 0.104 ns of setup slack and the fast corner at
   minimum RC 0.112 ns of hold slack (revision 396cfb2).

Cost of the clean-clone run
---------------------------

CPU over the budget
   The clean-clone CI run of revision 5434bb3 took 2,042 s on 8 cores and
   209 minutes of CPU, against 30 minutes and 180 minutes. The trim bench
   alone took 6,044 s in its 24 runs. The circuit did not get dearer: the
   fast bench of revision fc2be99 ran 74 s alone at tt on this machine, where
   the CI run of f7925ad had given at most 61 s with eight runs at once, so
   this machine runs the same deck about a third slower. Three changes bring
   the run back within the budget. The trim bench measures the binary codes
   16, 32 and 64 beside code 127, and ``make trim-codes`` runs the corners
   with 31 and 63 as well. In that run code 31 read 0.004 % below code 32,
   and code 63 0.006 % below code 64, wherever both had a value (31 failed
   its operating point at ss_cold and 63 at ff_cold). The comparator bench of the model caps its
   step at 0.4 % of a ramp's time in the fast and middle ranges, which moved
   their delays by no more than 7 ps (model bench, tt). The power-up bench
   runs the fast range alone. The clean-clone run of revision 480f028 still
   took 184 minutes of CPU with both ranges in it.

Operating point with the wells
   With the plain NWell diodes in every whole-circuit bench, the operating
   point still failed every stepping method in a few runs of each clean-clone
   run: one of 36 with gmin at 1e-15 (trim, sample 2, current code 32,
   revision 480f028) and four with gmin at 1e-15 and the latch's idle state
   given as a nodeset (trim at ss_cold and samples 9 and 13, op bench at tt
   and 0 C, revision 7f8ecfb). Scratch
   decks of single failing cases converged with either remedy, so neither
   was a cure. Without the wells the same benches had converged in every
   clean-clone run before. The diodes are therefore switched by a parameter
   of the current DAC, and the slow bench sets it for its code 127 and
   code 1 pulses at 70 C, where a well's 0.2 pA is a part in 5,000 of the
   unit current. The model's current bench sets it too (Model agreement after
   the wells). In every other bench a well's leakage is below one part in
   10^5 of the unit current and its 9 fF sits on a node that does not move.
   The slow bench and the model's current bench run with the wells at gmin
   1e-15, and the other benches keep the default.
