Design review
=============

The findings below come from reading the requirements and the plan before any
design work, with concrete cases worked through the plan. No simulation was run
to find them. Each one was fixed in the plan before the blocks were drawn.
The last column names the bench that covers the case. A bench that is still
pending is listed in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A series code switch between each current source and RAMP lets the
       source drains ride the ramp. Their channel charge adds a constant
       offset of 80 to 180 ns in the middle range and their Cgd kicks the
       gate line, so code 16 reads 7 to 16 % short after trim.
     - high
     - Cascode steering pair in every unit, conducting side saturated with its
       gate at VCASC from a replica on IBIAS, so no source drain moves.
     - trim bench (every corner, 20 mismatch samples), slow bench, main bench
       (pulses 200 ns apart)
   * - 2
     - Slow range at 70 C: 126 off series switches with Vgs = 0 leak 0.1 to
       2 nA into RAMP against a 1 nA unit current.
     - high
     - Steering pair (off side at Vgs of about +1 V) and cdac bottom plates
       returned to VSTART, so off code switches sit at Vgs = -0.8 V.
     - slow bench at 70 C, which prints the RAMP leakage
   * - 3
     - A legal code change between pulses (127 to 16) moves 111 source drains
       by about 2 V and kicks the gate line, so the next pulse is 25 % long.
     - high
     - Steering pair: a code change moves no source drain.
     - main bench (127 to 63 to 64 between pulses)
   * - 4
     - CPU planned per simulated microsecond: the slow bench would take
       about 53 core-hours a corner.
     - high
     - Plan in time steps, cap the step on quiet ramps, measure the cost per
       step, mismatch at codes 16, 32 and 64.
     - CI wall time and cost per step in the README
   * - 5
     - Fast range code 127 at ss_hot: an hv comparator on a 20 uA tail and the
       start path add up to about 14.6 ns against 14 ns.
     - medium
     - Comparator tail boosted by 8 x IBIAS, set pulse opens the precharge
       switch directly, precharge R x C as a lever.
     - fast bench at every corner, which prints each segment of the chain
   * - 6
     - A trigger 1 ns before the trip with a 4 ns set pulse restarts the latch
       from a half-precharged ramp.
     - medium
     - Arm flag, cleared by RUN and returned 20 ns or more after RUN falls.
     - main bench (triggers just before the trip and just after the end)
   * - 7
     - IDAC code 0, or shifters that power up at 0: the ramp has no current and
       the pulse never ends.
     - medium
     - Code 0 holds the latch reset.
     - main bench (trigger at code 0)
   * - 8
     - Trim search with the trigger locked to the 200 MHz clock and a skewed
       down shifter lands two codes off.
     - medium
     - Count on both clock edges, ls_down skew within 0.5 ns, bench periods
       locked and not locked to the clock.
     - logic bench (pending, not built yet)
   * - 9
     - The model misses about 0.55 pF of fixed RAMP capacitance outside the
       cdac (4.3 % at middle code 127).
     - medium
     - Model term for the fixed RAMP capacitance from the ramp slope at cdac
       code 0, per-bit currents with RAMP swept.
     - model bench (pending, not built yet)
   * - 10
     - A proportional trim ignores the fixed RAMP capacitance and ends 4 % off
       at code 127.
     - medium
     - Two-point fit width = a x code + b, then the best of the predicted code
       and its neighbours.
     - trim bench (prints the trimmed code 127 width)
   * - 11
     - The corner budget left out the trim step, and the cdac DNL at 127 to 128
       equals the mismatch of off-state parasitics of bit 7 against bits 0 to 6.
     - low
     - Trim step added to the budget, off-state parasitics matched within
       31 fF.
     - capacitance bench of the drawn cdac (pending, no layout yet)

Second review
-------------

A second reading of the plan against the specification raised three more cases.
The last column names the bench that covers each case, or the open item where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - An IDAC code change swaps every unit, so 127 cascode gates charged to
       VDD are switched onto VCASC. If only the replica current pulls VCASC
       back, the line takes 9 us (middle) to 0.9 ms (slow) to settle, and a
       pulse triggered 100 ns after the change is several times too long.
     - high
     - VCASC is driven by a PMOS source follower that sinks the gate charge,
       with a MIM capacitor holding the follower gate. A code-to-trigger
       settling time is specified for each range in the datasheet.
     - benches/blocks/idac_code_step.sp (63 to 64), main bench (63 to 64,
       then a trigger)
   * - 13
     - No bench checks the absolute fast-range width, so a precharge
       resistance added to speed up ss_hot shortens every fast pulse unseen.
       A 50 ohm VSTART source also removes 6 % of the fast width.
     - medium
     - The fast bench prints the site width at code 127 and the project's
       own row ``fast_width`` holds it around 10 ns; the slow bench prints the
       trimmed code 127 width and ``slow_width`` holds it around 100 us. The
       VSTART source resistance is limited in the datasheet.
     - fast and slow benches
   * - 14
     - Whole-circuit rows pass with the schematic cdac while the specification
       holds them with the extracted cdac, so drawn parasitics never reach the
       binding rows.
     - medium
     - Once the cdac is drawn, every whole-circuit bench instantiates the cdac
       netlist extracted in the same CI run at every corner and fails when it
       is missing.
     - main, trim, fast and slow benches: the cdac is simulated from
       ``build/layout/cdac.gds``, extracted in the same run. With that file
       removed, every row of the fast bench reads "not measured".

Review of the first circuit
---------------------------

A reading of the first whole circuit, its netlists and its waveforms raised
the cases below. Each was worked with simulations of the circuit as it then
stood.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Slow range at ff, 3.6 V, 70 C: the current DAC alone leaks 742 pA
       into RAMP, against a 1 nA unit. Gate-induced drain leakage of the off
       RAMP-side cascodes dominates (5.4 pA of 5.9 pA in one device), with
       the gate at VDD and the source drain only 0.13 V below it.
     - high
     - Cascodes 2 um wide with their wells on the source drain, a second
       VCASC follower referred to VSTART that holds the source drains near
       2.1 V in the slow range, and off gates driven to VOFF, about 0.4 V
       above the source drain, in place of VDD.
     - ``benches/blocks/idac_leak.sp`` (20.4 pA worst, ff, 3.6 V, 70 C) and
       the ``ramp_leakage`` row of the slow bench at every corner
   * - 16
     - Every slow-range pulse, and some middle-range pulses, stop with
       "Timestep too small" at the comparator trip, so slow_ratio has no
       figure. The cure found first (tighter chgtol and abstol) failed
       elsewhere.
     - high
     - Gear order 2 with trtol=1 for every simulation and a 1 % step cap in
       the middle range, chosen from nine trip cases run with five remedies
       (design notes, Whole generator). The slow pulses also set tighter
       tolerances in their bench.
     - trim, main, fast and slow benches at every corner, their accepted
       steps in the logs, ``make step-check``
   * - 17
     - The whole-circuit operating point fails at ff, 3.0 V, 70 C in the fast
       range and at 1 nA, 70 C at ff, and ngspice goes on from a transient
       start, which can leave the latch metastable.
     - medium
     - A bench of its own solves the whole-circuit operating point in all
       three ranges at every corner at 0 and 70 C (row ``operating_point``),
       and every run uses the KLU solver, with which it converges. The slow
       pulses still fail it at ff, 3.6 V, 70 C with abstol 1e-15 (listed in
       ``signoff/pending``). The crossings run the fast and slow benches at
       ss_bcs and ff_wcs.
     - op bench, fast and slow benches, ``doc/crossings.rst``
   * - 18
     - The VCASC follower has a stuck state met with narrower cascodes, and no
       bench shows the current DAC bias starting from a supply ramp.
     - medium
     - ``benches/idac_startup.sp`` ramps VDD in 10 ns and 100 us with IBIAS
       before and after it, in each range, with rows of the project's own.
     - idac_startup rows at every corner (see ``signoff/pending``)
   * - 19
     - CI took 42 to 44 minutes and 260 minutes of CPU, before the slow range
       and the extracted cdac were added. A 2-core machine would not finish
       within CI's limit.
     - medium
     - Shorter windows around each pulse, a trim that measures one neighbour
       instead of two, the code 127 width taken from the trim, a two-point
       fit alone in the fast and slow benches, and the accepted steps printed
       for every pulse.
     - CI time and CPU time in the README
   * - 20
     - The comparator's tail boost was labelled 8 DAC units but was 5.8 units
       in W/L, so the fast-range tail was 58 uA where 80 uA was planned.
     - low
     - The boost source is 8 unit sources (96u/2.6u, ng 8). The fast bench
       prints the boost current (80.8 uA at tt).
     - fast bench

Review of the current DAC change
--------------------------------

The change of rows 15 and 16 altered the architecture of the current DAC
bias, so it was reviewed again against the specification, with block
simulations of the changed unit and bias at the worst corners.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Code step 63 to 64, middle range, tt: VOFF drops from 3.29 V to
       2.93 V and climbs back at about 0.1 V/us on one unit copy, so the RAMP
       current takes 6.7 us to settle to 0.1 % (0.56 us with VOFF held), and
       849 us in the slow range. The main bench's pulse 100 ns after the step
       read 0.69 % short.
     - high
     - VOFF is held by a 45 um MIM and fed by a 2u/1u copy with less gate
       area on PBIAS, and VF by a 30 um MIM. The middle-range settling is
       2.67 us to 0.1 %, and the pulse 100 ns after the step reads -0.09 %.
       The datasheet gives the code-to-trigger settling of each range.
     - ``benches/blocks/idac_code_step.sp``, main bench
   * - 22
     - Slow range at ff, 70 C, 3.0 V: VF is only 1.53 V, so the RAMP-side
       cascode leaves saturation above RAMP 1.8 V (Vsd 0.076 V against a
       vdss of 0.116 V) and X rides the end of the ramp. The width gains a
       constant 115 ns (0.12 %).
     - low
     - None needed for the rows, because a constant offset moves slow_ratio
       by about 0.1 %. The headroom statement of the architecture no longer
       holds in this corner of the slow range.
     - slow bench at ss_hot and ff_cold (70 C); the crossing ff_hot is not
       run on the slow bench
   * - 23
     - The cascode wells on X have no well-to-substrate element, because the
       kit's MOS model has none, so the schematic misses about 10 fF of well
       capacitance on each X.
     - low
     - Not fixed yet, listed in ``signoff/pending``. By calculation a DC leak
       of these wells cancels, because the reference unit has the same well.
     - pending
   * - 24
     - The operating point fails to converge at IBIAS 250 to 350 nA, ff,
       70 C, 3.6 V, with every stepping method, and the point printed reads
       +5.7 %.
     - low
     - None: these are not product currents. It is recorded so that no run
       at such a current is trusted.
     - none

Review of the signed-off design
-------------------------------

A reading of the design that met every binding row (every changed netlist,
bench, script, the layout script, the model, the logic, the flow and the
datasheet), with the benches named in each row run at the time, raised the
cases below. Each row gives the fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The current DAC wells had no junction to the substrate in any
       simulated netlist, and the stand-in bench tested one well at 3.45 V
       alone, so it could not show that the reference unit's well cancels
       the output units' wells.
     - medium
     - Every well that floats on a signal node (the steering pair of each
       unit, six PMOS of the bias block) has the kit's NWell junction, sized
       from the well that the kit's rules need. The sign-off run refuses the
       kit's ``ddnwpsub`` in a cell netlist (open tool item ``well_diode``),
       so each well's node is a port of its cell and the diode sits in the
       hand-written level above. With the diodes in every bench the
       whole-circuit operating point failed in one to four runs of each
       clean-clone run, so only the slow bench and the model's current bench
       switch them in, where their leakage counts against the 1 nA unit (design notes, Operating point
       with the wells).
     - slow bench at every corner with and without the wells,
       ``benches/blocks/idac_well.sp``; the other benches do not simulate
       the wells
   * - 26
     - The well leakage read 8 to 13 pA a well whatever its size, because
       ngspice puts gmin across each of the kit diode's four junctions. At
       the default gmin the slow ratio moved by 0.7 % and the model fitted
       the slow bits 2.3 % high.
     - medium
     - The slow bench and the model's current bench run at gmin 1e-15, and
       the other benches leave the wells out.
     - ``benches/blocks/idac_well.sp`` at both gmin values, slow bench,
       model bench
   * - 27
     - Slow code 1 moved by 1.8 % when the step cap was halved. The 324 MIM
       series resistors of the extracted cdac put thousands of siemens on
       RAMP, and the rounding residue of their currents is tens of pA
       against the 1 nA ramp.
     - high
     - The extracted cdac is simulated with the MIM units of each slice
       merged into one of their summed area and perimeter
       (``scripts/merge_mim.py``), which keeps each slice's capacitance and
       mismatch. Slow code 1 now moves by 0.007 %.
     - ``signoff sim ... slow --at step_scale=1,0.5`` at tt,
       ``make step-check``
   * - 28
     - The leakage row is a DC run at cdac code 0, so the floating bottom
       plates of the off bits at a trimmed code, and the wells, were in no
       figure, while the row's text read as if all of RAMP's leakage were.
     - low
     - The row and the datasheet name each path covered and each left out.
       The floating plates at code 190 add -0.08 pA at ff, 3.6 V, 70 C.
     - ``benches/blocks/cdac_leakage.sp``, leakage bench
   * - 29
     - The idle current was averaged over a window in which SEL changes, so
       the shifters' and the mux's switching charge was in it.
     - low
     - The window now runs from 3.5 to 3.95 us, after the first pulse has
       settled and before the select changes.
     - main bench, ``idle_current`` row
   * - 30
     - A Tcl error in the layout script leaves Magic's exit status at 0 and
       the old GDS in place, so DRC, LVS and the DNL judge the old layout.
     - high
     - The Makefile removes the GDS first, has Magic write a partial file,
       fails on an error in Magic's log or a missing last line, and only then
       renames it.
     - ``make layout`` with an undefined variable planted in a copy of the
       script (exit 2, no GDS)
   * - 31
     - The units of bits 0 to 3 carry two to five times the bottom-plate wire
       of the large bits, though three texts said every unit was wired alike.
       Bits 2 and 3 set the worst DNL.
     - low
     - The texts are corrected and the lanes narrowed to 0.2 um. Lanes on
       Metal3 were tried and gave 0.29 LSB, and equal lanes would break the
       common centroid or add about 0.45 pF at code 0.
     - cdac configuration, DNL row (0.216 LSB worst at revision 5cfe950)
   * - 32
     - The capacitance bench set its own supply of 3.3 V after the corner's,
       so the code gates were driven at 3.3 V at every corner.
     - low
     - The bench takes the corner's supply and prints its gate level.
     - cdac configuration, ``tests/test_capacitance.py``
   * - 33
     - The tests of the layout rule script had no violation and no clean case
       for the wide-line rules M1.f, M2.f, M4.e, M4.f, M5.e and M5.f, and
       M5.e has a real neighbour in the cdac at 0.300 um.
     - medium
     - A case file holds a violation and a clean case of each, and a copy of
       the cdac's M5.e neighbour that must pass.
     - ``tests/test_layout_rules.py``
   * - 34
     - Each switch row returned its fast-range current (0.64 mA) along a
       0.3 um Metal1 bar fed from one end, which lifted the bottom plates by
       29 mV on average and shortened the fast pulse by about 0.3 ns. The
       extraction holds no resistance, so no bench showed it.
     - medium
     - The bars are 3.0 um and the riser 5.0 um wide in the same area, which
       leaves a lift of 3.1 mV.
     - hand calculation from the drawn geometry (datasheet, Capacitor DAC
       layout), cdac configuration for DRC, LVS and the rules
   * - 35
     - The model left out the series resistance of the cdac's code switches,
       about 0.23 ns of R x C, so fast code 127 read 2.5 to 5.1 % long
       against the transistors.
     - medium
     - Each bit's series resistance is fitted from the real part of the
       capacitance bench, the model starts the ramp I x R ahead, and the
       model bench runs fast code 127 on transistors.
     - model bench at every corner, row ``model_fast_agreement``
   * - 36
     - The logic bench's figures came from parameter files committed at an
       older revision.
     - medium
     - The logic bench fits its typical plant in its own run and writes two
       spreads of it beyond the corners' trimmed codes.
     - logic bench, rows ``trim_search`` and ``logic_bench``
   * - 37
     - With the state register's reset deleted, the RTL reset test still
       read no unknown output, because the unknown state falls into the
       default branch.
     - medium
     - The reset test also runs the netlist that Yosys maps to the kit's
       cells, with the kit's cell models.
     - reset bench, row ``logic_reset``, planted fault
       ``missing_state_reset``
   * - 38
     - The search hung with PULSE_LV stuck high or with no pulse (current
       code 0, TRIG stopped), a runt seen by the falling-edge synchroniser
       alone was added to the next count, and the model's pulse never ended
       at current code 0.
     - high
     - A time-out of 16,383 cycles a trial with an ``error`` output, start
       from any state, counts held at zero while armed, and a model that
       ignores TRIG at current code 0 as the circuit does.
     - logic bench cases ``stuck_high``, ``current_code_0``,
       ``trig_stopped``, ``falling_edge_runts`` and ``restart_in_pulse``
   * - 39
     - The flow timed its slow and fast corners on one nominal extraction.
       At maximum RC the slow corner's half-cycle path into the falling-edge
       counter missed setup by 0.103 ns.
     - medium
     - Each corner is timed on its own extraction with the kit's rules
       (maximum RC slow, minimum RC fast), and the flow repairs setup with
       0.3 ns of margin.
     - flow bench, slack rows
   * - 40
     - No bench raised the supplies with the references already present,
       which is how a bench or a tester often powers the chip.
     - medium
     - The power-up bench holds VSTART, VSTOP and IBIAS from the start,
       ramps the supplies in 10 us, and checks the sites before the first
       trigger and the first fast-range pulse against a settled one.
     - power-up bench at every corner, rows ``powerup_quiet`` and
       ``powerup_first_pulse``
   * - 41
     - Datasheet overstated: width settled 100 ns after a code step, VSTART
       sinking 127 x IBIAS alone, quiet power-up with SEL already high.
     - medium
     - Statements corrected.
     - no bench; main bench checks the step against a pulse 3.5 us later,
       wells out
