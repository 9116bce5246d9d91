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
   back into the stuck state at ss_cold, 10 uA, code 64, so the margin is thin
   and a power-up transient bench is still to be written.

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
   The idac_startup bench reads 4.4 % in the slow range at tt, which is not
   explained yet.

Code step settling after the source-drain change
   With the cascode wells on the source drains, the off gates on VOFF and the
   second follower, the middle-range RAMP current settles to 0.1 % in 6.7 us
   after a code step from 63 to 64, against 0.4 us before
   (``benches/blocks/idac_code_step.sp``, tt). The main bench at tt then
   reads a pulse 100 ns after that step 0.69 % short of the settled one
   (limit 0.5 %), so pulse_ok is 0. A 20 um MIM capacitor on the divider tap
   VF made VCASC settle in 0.06 us instead of 0.9 us but left the RAMP current
   at 6.6 us, so the slow part is elsewhere (PBIAS or the source drains) and is
   not found yet.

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
   With the step capped at 1 % of the ramp (10 ns in the middle range), the
   whole circuit stopped with "timestep too small" at some comparator trips,
   and which trip failed moved with unrelated changes to the deck. The
   Allstot stage regenerates within about a nanosecond, and a 10 ns step lands
   deep in the regeneration. The step is now capped at 0.2 % of the ramp in
   every range, and the decks use gear integration of order 2. No run with the
   0.2 % cap has failed in this way.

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
   The slow bench stops with "timestep too small" at the comparator trip of
   the code 127 pulse (tt at 70 C, 115.01 us, 898 accepted steps). A run that
   kept the last points shows the cause. The step stays at its 0.2 us cap
   while RAMP crosses the comparator's linear region at 10 mV/us: over the
   last 3 us the comparator's X node falls by 0.38 V, its output node OB starts
   to fall and the supply current rises from 44 to 50 uA, and none of it cuts
   the step. The next step lands inside the regenerative flip, Newton fails,
   and each cut by 8 fails again down to 2.5e-19 s. At those steps the 1 nF
   bypass capacitor has a companion conductance above 1e9 S, so ngspice names
   vdd. Tighter abstol and chgtol make the truncation-error control see the
   approach and shrink the step in time, which is why they cured some runs and
   not others. The cure must resolve the comparator's linear region with a
   step near that of the middle range (2 ns at 1 V/us, 20 ns at 10 mV/us
   would be the same in volts). It is not in place yet.

