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
   The RAMP leakage is not junction leakage alone. Gate-induced drain leakage
   of the off RAMP-side cascodes, whose gate and well sit at VDD while the drain
   sits at RAMP, gives 742 pA at ff and 70 C with RAMP at 1.0 V
   (``benches/blocks/idac_leak.sp``), against 30 pA. It scales with width.
   Meeting the budget needs an off-gate level below VDD, the cascode well on
   the source drain and narrower cascodes. This is still open.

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
