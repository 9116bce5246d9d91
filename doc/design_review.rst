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
