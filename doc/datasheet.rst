Wide-range write-pulse generator
================================

The generator puts one pulse on a selected device site for each rising edge of
TRIG. The pulse width is set by a ramp: a 7-bit p-type current DAC charges an
8-bit MIM capacitor DAC from VSTART upwards, and a hysteretic comparator ends
the pulse when the ramp crosses VSTOP. The width is

.. math::

   t_{pulse} = \frac{C_{cdac} (V_{STOP} - V_{START})}{code_{IDAC} \, I_{BIAS}} + B

where B collects the constant delays. The capacitor code is the trim: it is set
once so that middle-range code 127 gives 1 us, and the width is then
1 us x 127 / code, scaled by the range.

Ranges
------

=======  ==========  ==========  ==========
Range    IBIAS       Code 127    Code 1
=======  ==========  ==========  ==========
Fast     10 uA       10 ns       1.27 us
Middle   100 nA      1 us        127 us
Slow     1 nA        100 us      12.7 ms
=======  ==========  ==========  ==========

Ports
-----

==============  =========  ============  ======================================================================================
Port            Direction  Level         Function
==============  =========  ============  ======================================================================================
VDD, VSS        supply     3.0 to 3.6 V  Analog supply and pulse amplitude
VDDL            supply     1.08-1.32 V   Low side of the level shifters
TRIG            input      VDD logic     Rising edge starts a pulse
IBIAS           input      current       Unit current sunk by the bench
VSTART          input      0.8 V         Ramp start, sinks 127 x IBIAS and the current of the bias block's diode chain from VDD
VSTOP           input      1.8 V         Comparator threshold, gate load only
IDAC[6:0]       input      VDDL logic    Current code, width is proportional to 1/code
CDAC[7:0]       input      VDDL logic    Capacitor code, the trim
SEL[1:0]        input      VDDL logic    Site select
SITE0 to SITE3  output     VDD           Pulse to the device sites, unselected at VSS
PULSE_LV        output     VDDL logic    Copy of the pulse for the trim logic
==============  =========  ============  ======================================================================================

Operating conditions
--------------------

=====================  ======================  ==========================================================================
Condition              Value                   Note
=====================  ======================  ==========================================================================
VDD                    3.0 to 3.6 V            sg13_hv devices
VDDL                   1.08 to 1.32 V          Code inputs, PULSE_LV and the trim logic
Temperature            0 to 70 C
IBIAS                  10 uA, 100 nA or 1 nA   Sunk by the bench, one value a range
VSTART                 0.8 V, at most 5 ohm    Sinks 127 x IBIAS and the current of the bias block's diode chain from VDD
VSTOP                  1.8 V, at most 100 ohm  Gate load only, with its own bypass
Site load              1 pF each               Bench models of the devices
=====================  ======================  ==========================================================================

Operation
---------

Between pulses the precharge switch holds RAMP at VSTART and every current DAC
unit conducts, either into RAMP or into VSTART as its code bit says. A rising
edge of TRIG makes a set pulse of 2 to 3 ns, which opens the precharge switch
and sets the pulse latch. The ramp then rises until the comparator trips, which
resets the latch, closes the precharge switch and ends the pulse. The latch is
re-armed 34.8 ns (tt) after the pulse ends, so an edge during a pulse or
just after it is ignored. IDAC code 0 holds the latch reset.

You must observe these conditions:

* The trigger period must exceed the width plus 100 ns.
* Change the codes and SEL only between pulses. After an IDAC code change,
  wait for the code-to-trigger settling time before the next trigger. In the
  middle range the RAMP current is within 0.1 % of its final value 6.0 us
  after a change from 63 to 64 (extracted array, tt,
  ``benches/blocks/idac_code_step.sp`` run by hand with the extracted array
  in place of the schematic one, at the revision of this page). A trigger
  100 ns after that change does not give the settled width within 0.5 % at
  every corner. In the slow range the same step took 0.85 ms to 0.1 % before the
  off-level node VOFF was given its present hold capacitor, and it has not
  been measured since, so allow 1 ms.
* After a range change or at power-up, start from the new operating point.
  The RAMP current comes within 1 % of its final value 2.3 us after the
  later of supply and IBIAS in the fast range, 33 us in the middle range and
  2.2 ms in the slow range, worst over the corners (schematic blocks with
  both arrays extracted, ``benches/idac_startup.sp``, the clean-clone CI run
  of revision dee9460). The middle and slow figures
  are set by the gate line of the current DAC, whose 10 to 12 pF the reference
  unit charges with its own transconductance.
* VSTART, VSTOP and IBIAS may be present before the supplies. With them
  applied before a 10 us ramp of VDD and VDDL, and with the code and SEL
  inputs rising with VDDL, no site rose above
  0.50 % of the supply before the first trigger, and a fast-range
  pulse triggered 5 us after VDD passed 90 % was within 0.025 % of a
  settled pulse, worst over the corners (``benches/powerup.sp``, the
  clean-clone CI run of revision dee9460). With SEL already high before the
  supplies, the selected site rose above 0.5 % of the supply.
  A middle-range pulse triggered 60 us after was within 0.002 % at tt (the
  same bench at revision 018a73d, which also ran the middle range). The slow
  range was not run this way, so allow its 2.2 ms start-up before the first
  slow pulse.
* Drive VSTART from at most 5 ohm. It sinks 127 x IBIAS and the current of
  the bias block's diode chain from VDD, so the VSTART current is not a
  measure of the unit current. In the fast range the units' 1.27 mA shifts
  the ramp start by 1.27 mA x R (0.6 % of the width at 5 ohm). The benches
  use 2 ohm with a 1 nF bypass.
* Drive VSTOP from at most 100 ohm with its own bypass.

The timing that you must allow for is summarised below. Each figure is from
the schematic blocks with the extracted capacitor DAC, at the corner and
revision named in the list above or in the README's results table. The re-arm
time is from the pulse latch's block bench
(``benches/blocks/pulse_latch_arm.sp``, ``signoff sim benches/crossings.toml
pulse_latch --corner tt``, revision 8192924), and TRIG to SITE rising is the
model bench's set-to-site delay (``benches/model/code_zero.sp``, tt, revision
b73e26e).

==================================  ==========================================
Parameter                           Value
==================================  ==========================================
Trigger period                      at least the width plus 100 ns
Re-arm after the end of a pulse     34.8 ns (tt, latch bench)
TRIG to SITE rising                 1.07 ns (tt, model bench)
Code-to-trigger settling, middle    6.0 us to 0.1 % (tt)
Code-to-trigger settling, slow      allow 1 ms (not measured since VOFF's change)
Start-up of RAMP current, fast      2.3 us to 1 %, worst corner
Start-up of RAMP current, middle    33 us to 1 %, worst corner
Start-up of RAMP current, slow      2.2 ms to 1 %, worst corner
First pulse after power-up, fast    5 us after VDD at 90 %, within 0.1 %
First pulse after power-up, middle  60 us after VDD at 90 % (tt only)
==================================  ==========================================

Current DAC
-----------

The current DAC holds one diode-connected reference unit on IBIAS and 127
output units in binary groups, drawn as one array (Current DAC layout). Each
unit is a 12u/2.6u PMOS source and a 2u/0.45u cascode steering pair, which
passes the unit current into RAMP or into VSTART. The units of a bit share
their source drain, and the steering pairs sit in NWells on it, so an off
cascode's drain junction sees only the source drain less RAMP. Those wells'
junctions to the substrate (5.52 x 2.24 um a unit, as drawn), and those of the
bias block's PMOS that sit on their own sources, are simulated in the slow
bench and in the model's current bench. Each bit's source drain is a port of
the array (X0 to X6, and XREF for the reference), so that the level above can
hold these junctions.
The other benches leave them out, because with them the whole-circuit
operating point failed in a few runs, and at 100 nA and 10 uA a well's
leakage is below one part in 10^5 of the unit current. At ff, 3.6 V and 70 C a unit's well leaks about 0.2 pA
(``benches/blocks/idac_well.sp``), so the wells move the slow range by
little:

========  =================  =================  ================  ================
Corner    Code 1, no wells   Code 1, wells      Ratio, no wells   Ratio, wells
========  =================  =================  ================  ================
tt        12.4493 ms         12.4470 ms         +0.033 %          -0.016 %
ss_hot    12.5020 ms         12.5007 ms         +0.100 %          +0.053 %
ss_cold   12.5020 ms         12.5007 ms         +0.100 %          +0.053 %
ff_cold   12.4413 ms         12.4381 ms         -0.268 %          -0.319 %
========  =================  =================  ================  ================

The ratio is slow-range code 1 against 127 times its own code 127 width, at
70 C, from the slow bench (schematic blocks, merged extracted cdac, revision
094736d, the columns without wells with the wells taken out of the
netlists). ss_hot and ss_cold are the same corner at 70 C. In that revision
each well was the kit's isolation box with its inner well tied out, whose
outer junction is the same NWell diode that the present netlist places in the
level above. The slow bench runs at gmin 1e-15 S, because ngspice places
gmin across each of the well diode's four junctions, and at the default
1e-12 S that alone stands for 8 to 13 pA a well whatever its size.

Ramp leakage
------------

In the slow range RAMP charges at 1 nA a unit, so leakage at RAMP adds to the
code 1 error. The leakage row of the results table is a DC run at 70 C with
RAMP held at 0.8, 1.0 and 1.85 V. It covers:

* the off RAMP-side cascodes of the current DAC at codes 0 and 1 (channel,
  gate-induced drain leakage and drain junction),
* the capacitor DAC at code 0 with the precharge switch open,
* the comparator input.

It does not cover:

* The off bits' bottom plates at a trimmed code. Such a plate floats on its
  MIM, follows RAMP up, and passes its switch's leakage on to RAMP, which no
  operating point shows. ``benches/blocks/cdac_leakage.sp`` lets the plates
  settle in a transient after RAMP steps from VSTART to each level. At code
  190 (bits 0 and 6 off), ff, 3.6 V and 70 C, they add -0.031 pA at RAMP
  1.0 V and -0.078 pA at 1.85 V (merged extracted cdac, revision 094736d),
  against 20.2 pA for the row at ff_cold (leakage bench at 70 C, same
  revision), so they are under 0.4 % of it. At code 211 they add -0.054 pA
  at 1.85 V.
* MIM dielectric leakage, which the PDK does not model.
* The current DAC wells, which load the source drains and not RAMP. They
  change the unit current and are part of the slow-range rows.

Widths in the fast and slow ranges
----------------------------------

The trim sets the middle range's code 127 to 1 us at the site, and the fast
and slow ranges follow by their current ratios. Parts of the width that do
not scale with the range move them off 10 ns and 100 us. The split below uses
the parameters that the model bench fitted at tt (revision b73e26e,
schematic blocks with the merged extracted cdac, 27 C).

About 7.15 ns of the trimmed 1 us is constant delay: the comparator switches
6.94 ns past its trip point at the middle range's 1 V/us, set to ramp start
takes 0.56 ns and reset to site falling 0.73 ns, less 1.07 ns from set to site
rising. The trim takes this delay as ramp time, so the middle range's ramp is
0.99285 us.

In the slow range the ramp is 100 times longer and the comparator adds 35 ns
of its own, which leaves the width 0.68 us short. The slow range's unit
currents are also 0.95 to 1.21 % above the reference (1.20 % over code 127),
against 0.06 % in the middle range, because the reference unit's source drain
sits near PBIAS while the output units' sit about 1.3 V lower. That takes
1.12 us more.
Together they predict 98.2 us, and the slow bench gives 97.99 us at tt and
98.34 us at ss_hot, both at 70 C (results table).

=====================================================  ===========
Slow range, code 127                                   Width
=====================================================  ===========
Nominal                                                100.00 us
Constant delay taken as ramp time by the trim          -0.68 us
Slow-range unit currents 1.20 % high                   -1.12 us
Predicted from the model's parameters, tt              98.20 us
=====================================================  ===========

In the fast range the ramp itself would take 9.93 ns. The ramp current's drop
on the closed precharge switch (58.3 ohm, 1.27 mA, 74 mV) starts the ramp
higher, and when that switch opens RAMP steps up by the current times the
series resistance of the cdac's code switches (about 18 ohm at code 188,
23 mV). The comparator's trip lies 2.2 mV further above VSTOP than in the
middle range, and the constant delays add 1.34 ns (the comparator's share is
1.13 ns at 100 mV/ns).

=====================================================  ===========
Fast range, code 127                                   Width
=====================================================  ===========
Ramp time scaled from the trimmed middle range         9.93 ns
Precharge switch drop, 74 mV                           -0.73 ns
Step over the code switches' resistance, 23 mV         -0.22 ns
Higher trip point, 2.2 mV                              +0.02 ns
Constant delays                                        +1.34 ns
Model                                                  10.35 ns
=====================================================  ===========

The transistors give 10.19 ns in the model bench at tt, so the model reads
1.6 % long in the fast range, within the 2 % of its row. That remainder was not
traced. Both drops scale with IBIAS, so they take 7.3 % and 2.2 % of the
width in the fast range and a hundredth of that in the middle range, where
the trim takes them out.

Trim
----

Trim at the middle range, code 127. Measure the width at capacitor codes 165
and 205, fit width = a x code + b, and measure the predicted code. Because the
width rises with the capacitor code, only the neighbour on the side of 1 us
can be closer, so measure that one and keep the closer of the two. You can skip
the neighbour when the predicted width is within a quarter of the fitted step
(a) of 1 us, because with the DNL within 0.5 LSB no step is shorter than half of
a. In the clean-clone CI run of revision dee9460 the trim bench chose capacitor
code 190 at tt, 172 at ss_hot, 173 at ss_cold and 211 at ff_cold (schematic
blocks, extracted cdac and current DAC array), and 179 to 195 over the 20
mismatch samples at tt. The corners' codes are those that the schematic
current DAC gave.

On silicon the trim search logic (``rtl/trim_search.sv``, 1.2 V standard
cells) finds the code from PULSE_LV. You set the middle range and current
code 127, run TRIG at a fixed period, and assert ``start`` for one clock. The
logic then sets the capacitor code bit by bit from the MSB, one trigger period
a bit, and asserts ``done`` after eight decisions. Each decision uses a pulse
that started after the code changed, so a search takes at most two trigger
periods a bit. The code changes only between pulses.

=========  =========  ====================================================
Port       Direction  Function
=========  =========  ====================================================
clk        input      200 MHz
rst_n      input      Asynchronous reset, active low
start      input      Starts a search from any state, also during one,
                      sampled on the rising clock edge
pulse      input      PULSE_LV, asynchronous
cdac[7:0]  output     Capacitor code, to CDAC[7:0]
busy       output     High while a search runs
done       output     High after a search until the next start
error      output     High after a search that timed out, until the next
                      start
=========  =========  ====================================================

PULSE_LV is synchronised in two flip-flops on each clock edge, and the pulse is
counted on both edges, in steps of 2.5 ns. A trial bit is kept when the count
is at most 400 half periods (1 us). One capacitor code moves a 1 us width
by 4.4 to 5.4 ns at the trimmed codes of the four corners (the trim bench's fitted step, the clean-clone CI run of revision 3e7c98c), so a count step of 2.5 ns is about half a code. When the
trigger is locked to the clock every count has the same phase and can be off
by up to one step, and ls_down's skew between rising and falling delays adds
to that (it is kept within 0.5 ns). A decision can therefore be wrong only
for a trial code whose width lies within about 3 ns, less than one code, of
1 us. Such a code is a neighbour of the best one, so the search still lands
within one code of the best. A pulse
longer than 20 us saturates the counts, and the bit is dropped.

While the logic waits for a pulse, both counts are held at zero. A runt that
only one of the two synchronisers sees is therefore not added to the next
pulse.

Each trial must end within 16,383 clock cycles (81.9 us) of its code change.
Otherwise the search stops with ``error`` high, ``busy`` and ``done`` low and
the code of the unfinished trial on ``cdac[7:0]``. This happens when PULSE_LV
stays high, or when no pulse comes because TRIG has stopped or the current code
is 0. Because a trial can take two trigger periods and a pulse, keep the
trigger period below 40 us.

The testbench (``tb/trim_search_tb.sv``) runs the logic on the real-number
model. The logic bench first fits the model at tt from the model bench's block
benches in the same run (schematic blocks, extracted cdac). It then writes two
spreads of that plant: the cdac capacitances times 1.13 with the delays and
switch resistances times 1.5, and times 0.87 with 0.7. In the clean-clone CI run of revision dee9460 the bench
passed 30 cases with 0 failed checks and a largest code error of 1 (misses:
none). The tt plant with the trigger locked to the clock found 188 where 189
is best (995.5 against 1000.4 ns), and so did the spread plant with the
trigger offset, which is within the one code that a locked trigger allows
(the plant of revision 3e7c98c had given 0 in every case). Its
cases cover triggers locked to the clock, offset from it and scattered, bit
weights with mismatch, codes at both ends, a start during a pulse, PULSE_LV
stuck high, current code 0, TRIG stopped, and runts seen by the falling-edge
synchroniser alone. The reset test (``tb/run_reset.sh``) runs on the RTL and on
the netlist that Yosys maps to the kit's cells, with the kit's cell models. In
the same run it saw 0 unknown outputs on the RTL and 0 on the gates. With
the state register's reset deleted (planted fault ``missing_state_reset``) the
RTL still shows none, while the gates show unknown outputs. The stock OpenROAD
flow (``bash flow/run.sh``) routed the logic with 0 violations, 499 cells in
8,499 um2 without fillers. Each corner is timed on its own extraction with
the kit's rules, the slow corner at maximum and the fast corner at minimum RC.
The slow corner had 0.104 ns of setup slack and 0.278 ns of hold slack, the
fast corner 1.318 ns and 0.112 ns, at 200 MHz with a 5 % derate.

Width jitter
------------

The jitter below is an estimate from ngspice ``.noise`` runs of the comparator
and the current DAC, because ngspice has no periodic noise analysis and its
devices are silent in transient. It is the schematic view at tt, 3.3 V and
27 C (``benches/blocks/comparator_noise.sp``, ``benches/blocks/idac_noise.sp``
and ``scripts/jitter_estimate.py``, revision 1b41263).

The comparator's input-referred noise is taken 1 mV below its upper trip point
and integrated from 1 Hz to its own -3 dB bandwidth (46 to 78 MHz). The
current DAC's output noise, with RAMP at 1.3 V, is integrated on RAMP over the
ramp time T with the window T sinc(pi f T), from 1 Hz. The figures are
therefore the rms spread of the width over about one second of pulses. The
slope is the current at 1.8 V over 12.4 pF.

======  ====  =======  ==========  ==========  ==========  =================
Range   Code  Width    Slope       Comparator  Ramp        Jitter, rms
======  ====  =======  ==========  ==========  ==========  =================
Fast    127   9.91 ns  102 mV/ns   65 uV       127 uV      1.4 ps (141 ppm)
Fast    1     1.26 us  0.81 V/us   65 uV       134 uV      185 ps (147 ppm)
Middle  127   0.99 us  1.03 V/us   73 uV       459 uV      454 ps (458 ppm)
Middle  1     126 us   8.1 mV/us   73 uV       296 uV      37.8 ns (301 ppm)
Slow    127   98 us    10.4 mV/us  73 uV       540 uV      52.6 ns (537 ppm)
Slow    1     12.5 ms  81 uV/us    73 uV       267 uV      3.4 us (273 ppm)
======  ====  =======  ==========  ==========  ==========  =================

Most of the jitter comes from the current DAC. The reference unit's noise is
copied by every conducting unit, and the gate line filters it slowly (about
30 kHz in the middle range and 400 Hz in the slow range). The noise of your
IBIAS source takes the same path and adds to these figures. Not included are
the noise on VSTART and VSTOP, the kT/C of the precharge switch (about 18 uV)
and the delays of the latch and driver. The comparator band is taken at 1 mV
from the trip point; it widens further from it, so the comparator term can be
up to about twice as large, which matters only in the fast range.

Model
-----

``model/pulsegen.sv`` is a real-number SystemVerilog model of the generator
with the ports of the circuit (VDD, VDDL, IBIAS, VSTART and VSTOP as reals).
For each rising edge of TRIG it raises the selected site after the TRIG-to-site
delay and ends the pulse after

.. math::

   t_{end} = t_{pre} + \int_{V_0}^{V_{STOP} + \Delta V_{trip} - I_{ramp} R_s}
             \frac{C_{ramp} \, dV}{I_{ramp}(V)} + t_{comp}(S) + t_{off}

with these parameters, fitted at each corner by the model bench:

==================  ==========================================================  ======================================
Parameter           Meaning                                                     Block bench
==================  ==========================================================  ======================================
I_ramp(V)           Current of each bit into RAMP and the code 0 current, for   ``ramp_current.sp``, RAMP held at 0.7
                    RAMP from 0.7 to 2.1 V, each range                          to 2.1 V, comparator and cdac on it
C_ramp              cdac at code 0 plus each bit's capacitance                  ``cdac_bits.sp``, extracted cdac
C_fixed             RAMP capacitance outside the cdac                           ``code_zero.sp``, ramp slope at code 0
R_s                 Series resistance of the cdac, the sum of R_k C_k^2 over    ``cdac_bits.sp``, real part of the
                    code 0 and the bits that are on, over C_ramp^2              impedance at 1 MHz
V_0                 VSTART, plus the drop of the ramp current on the closed     ``cdac_bits.sp`` and ``code_zero.sp``
                    precharge switch, plus the charge that the opening switch
                    puts on RAMP, over C_ramp
Delta V_trip        Upper trip point less VSTOP, each range                     ``comparator.sp``, slow triangle
t_comp(S)           Comparator delay past the trip point at ramp slope S,       ``comparator.sp``, ramps at 1, 10 and
                    three slopes a range, linear in log S                       100 times the range's lowest slope
t_pre, t_off        TRIG to precharge open, comparator output to site falling,  ``code_zero.sp``
                    and the same for PULSE_LV
==================  ==========================================================  ======================================

The ramp current flows into the cdac through its code switches, so RAMP steps
up by I_ramp x R_s when the precharge switch opens and runs that far ahead of
the charge on the capacitors. The comparator therefore trips R_s x C_ramp
early, about 0.23 ns at the trimmed code, which matters only in the fast
range. At tt R_s is 18.7 ohm at code 189 (extracted cdac), and the series
resistance of a single bit ranges from 4.4 kohm for bit 0 to 30 ohm for bit 7.
At current code 0 the model gives no pulse, because the circuit holds the
latch reset.

The benches are in ``benches/model``. The model bench (``scripts/model_bench.py``,
bench ``model`` of the sign-off configuration) runs them at its corner, fits
the parameters, runs the model in Icarus to find its own trimmed capacitor code
and the INL, and then runs the whole transistor circuit at that capacitor code
at middle code 127 and fast code 127. In the clean-clone CI run of revision
dee9460 (schematic blocks with the extracted cdac and current DAC array) it
gave:

=======  ====  ==========  ==========  =========  =========  =========  =========  ==========
Corner   Code  Middle,     Middle,     Agreement  Fast,      Fast,      Fast       INL
               model       transistor             model      trans.     agreement
=======  ====  ==========  ==========  =========  =========  =========  =========  ==========
tt       189   1.00045 us  0.99735 us  0.31 %     10.367 ns  10.230 ns  1.35 %     0.131 LSB
ss_hot   171   0.99776 us  0.99540 us  0.24 %     10.048 ns  9.892  ns  1.58 %     0.136 LSB
ss_cold  172   0.99958 us  0.99700 us  0.26 %     10.267 ns  10.146 ns  1.18 %     0.134 LSB
ff_cold  211   0.99981 us  0.99915 us  0.07 %     10.492 ns  10.387 ns  1.01 %     0.123 LSB
=======  ====  ==========  ==========  =========  =========  =========  =========  ==========

Both agreements are rows of the sign-off configuration with a limit of 2 %.
Without R_s the same parameters put the fast range 2.5 to 5.1 % long. The 1.0
to 1.5 % that remains was not traced. One difference is that the
comparator's block bench drives its input from 50 ohm, while in the circuit
the 12 pF ramp drives it. The model's codes lie within one of the trim
bench's codes (Trim). The records of every current code in the three ranges
at every corner, from the model, are in the Model records, which
``make model-records`` writes together with the fitted parameter files in
``model/params``. Those files are records only. The logic bench fits its own
plant in its run (Trim).

Changes from the published design
---------------------------------

The design follows *A 120dB Programmable-Range On-Chip Pulse Generator for
Characterizing Ferroelectric Devices*, section II, with these changes:

* The published circuit charges the capacitor DAC to VDD and discharges it by
  the current DAC, so the width follows the supply. Here the ramp starts from
  the VSTART reference and rises to VSTOP, which keeps the width off the supply.
* The published current DAC unit is a current source with a series gating
  switch. Here every unit has a cascode steering pair and always conducts,
  into RAMP or into VSTART. No source drain moves at the start of a pulse or
  on a code change, which removes a constant offset of about 100 ns, a
  code-dependent kick of the gate line and the leakage of off switches at 70 C.
* The published design gives each source and its switch equal widths. Here
  the source is 12 um wide (L 2.6 um) and each cascode of the steering pair
  2 um (L 0.45 um). The source needs at least about 9 um for 30 um2 of gate
  with Vsd,sat of at most 0.45 V at 10 uA, and a cascode as wide would leak
  about 100 pA into RAMP from 127 off units at ff, 3.6 V and 70 C, against
  30 pA. The off cascodes have their gates at a level 0.3 to 0.5 V above their
  source drains, which a second follower holds near 2.1 V in the slow range.
* The capacitor DAC bottom plates return to VSTART through their code
  switches, so an off switch sits at Vgs = -0.8 V.
* The capacitor DAC is drawn as a 16 x 16 common-centroid array inside a ring
  of dummies. Each half-column of a bit has its own switch, a single gate
  finger with 0.5 um of width for each unit, so every unit is switched alike.
  The units of bits 4 to 7 are also wired alike. Bits 0 to 3 share two
  half-columns and carry more bottom-plate wire for each unit (Capacitor DAC
  layout). The schematic has the same 32 slices.
* The current DAC is drawn as one array of 128 equal units in a ring of
  dummies, common-centroid by bit with the reference at the centre, and the
  units of a bit share their source drain (Current DAC layout). Each steering
  pair sits in an NWell on that source drain. The two drawn arrays take
  43,964 um2 (capacitor DAC) and 17,345 um2 (current DAC), 0.061 mm2
  together, before the shifters, the comparator, the bias blocks, the latch,
  the driver and the mux, which are not drawn yet. The published generator's
  whole channel takes 0.051 mm2 (its performance comparison table).
* The unit bias is 10 uA, 100 nA or 1 nA directly, and the capacitor DAC is
  sized for a nominal 12.7 pF (code about 203), so the trim has about 20 % of
  range on each side.
* The Allstot comparator keeps its NMOS input pair and adds a tail boost of
  8 x IBIAS, so the fast range gets speed without raising the idle current of
  the middle range.
* A reset-dominant latch with an arm flag and a code-0 hold, a tapered driver,
  a transmission-gate 4:1 site mux, level shifters and a down shifter for the
  trim logic are added.

Results
-------

The results, with the corner and the run that made each figure, are in the
table of the README, which is written from the run by ``make results``. The
whole-circuit figures come from the schematic of every other block with
estimated wire loads, and the capacitor DAC and the current DAC array
extracted from their layouts in the same run. The DNL, the INL, the areas,
the antenna counts and the layout rule figures come from the extracted or
drawn arrays alone. The block figures at the crossing corners are in the record of the
crossing runs, which is written by ``make crossings``.

The curves below come from the CI run of revision f7925ad (``.ci/run`` on a
clean clone, schematic blocks with the extracted cdac) and from the model
records of revision 10fb27b, and are drawn by ``make plots``
(``scripts/plot_results.py``). The width against the current code follows
127 / code in all three ranges. The transistor points of the slow range are at
70 C, where its row is set, and the model line is at 27 C.

.. image:: width_vs_code.png

After the trim, the middle range stays within -0.8 and +0.1 % of the nominal
width from code 16 to 127 at every corner, both on transistors and in the
model.

.. image:: trim_error.png

The fast range's code 127 pulse at the farthest site, into 1 pF at tt, is
shown below with RAMP. Between pulses RAMP sits 74 mV above VSTART, which is
the ramp current's drop on the closed precharge switch.

.. image:: fast_pulse.png

The trim search logic's figures from the clean-clone CI run of revision dee9460 are in the README's results table.

The step of every whole-circuit simulation is capped and set by gear
integration of order 2 with a tight truncation-error tolerance (design notes,
Whole generator). ``make step-check`` runs each whole-circuit bench at tt with
its cap as set and halved (revision 04dbbf6, schematic blocks, extracted
cdac):

=====================================  ===============  ===============
Width                                  Cap as set       Cap halved
=====================================  ===============  ===============
Main bench, first pulse                1.07602 us       1.07602 us
Trim, worst code error after trim      0.51431 %        0.51419 %
Fast range, code 127                   10.301 ns        10.301 ns
Slow range, code 127                   98.0099 us       98.0120 us
Slow range, code 1 (revision 094736d)  12.4470 ms       12.4479 ms
=====================================  ===============  ===============

Every width holds within 0.007 %. The slow range's code 1 moved by 1.8 %
with the cap halved until the capacitor DAC's MIM units were merged by slice
in the simulated netlist (design notes, Current DAC wells and the slow-range
residue). Its row is from ``signoff sim signoff/pulsegen.toml slow --corner tt
--at step_scale=1,0.5`` at revision 094736d, and the other rows were not run
again after that change.

Capacitor DAC layout
--------------------

The capacitor DAC is a 16 x 16 array of 62.5 fF cap_cmim units inside a ring
of dummy units, 43,964 um2 in a box of 244.9 um by 179.5 um. Every column is
split into two halves of 8 units, each half has its code switches at its own
edge of the array, and the upper half is the lower half turned by 180 degrees,
so every bit is common-centroid. Bits 4 to 7 fill whole half-columns. Bits 0
to 3 and one dummy unit share the two half-columns next to the centre, where
each bit has its own lane and switch. The picture is drawn by
``make layout_picture``.

.. image:: cdac_layout.png

The table gives the capacitance of each bit's bottom-plate nets to everything
but RAMP (substrate, VSS, VSTART, gate lines and the other bits' nets), divided
by the bit's units. It is taken from the extracted cdac of
``signoff run signoff/cdac.toml`` at revision 5cfe950. Each small bit needs a
whole lane and switch for one to four units, and its lane runs beside the
lanes of the other small bits, so its units carry two to five times the wire
of a large-bit unit.

=====  =====  =======================
Bit    Units  Wire for each unit, fF
=====  =====  =======================
0      1      6.25
1      2      6.57
2      4      4.68
3      8      3.08
4      16     1.43
5      32     1.51
6      64     1.43
7      128    1.43
=====  =====  =======================

The extra wire makes the small bits light, and the coupling between their
lanes (up to 7.9 fF, between bits 2 and 3) makes a small bit's weight depend on
the bits above it. The worst step is therefore into bit 2 with bit 3 off (131
to 132). The step from 127 to 128 is within 0.007 LSB of one LSB at tt, so the
off-state wire of bits 0 to 6 together matches that of bit 7 well within the
31 fF that the trim allows. The DNL over all 255 steps is given below from the
capacitance bench on the extracted cdac, with the code gates driven at each
corner's supply. The first column is the layout with 0.3 um lanes (revision
db23541) and the second the present one with 0.2 um lanes (revision 5cfe950).

=========  =================  =================  ==============
Corner     DNL, 0.3 um lanes  DNL, 0.2 um lanes  LSB (5cfe950)
=========  =================  =================  ==============
tt         0.207 LSB          0.196 LSB          61.8 fF
ss_hot     0.190 LSB          0.180 LSB          67.9 fF
ss_cold    0.190 LSB          0.180 LSB          67.9 fF
ff_cold    0.228 LSB          0.216 LSB          55.7 fF
=========  =================  =================  ==============

Each switch row returns its units' current through a Metal1 VSTART bar below
the row, fed from its right end, and a Metal1 riser at the right edge of the
array carries it to the VSTART port at the middle of that edge. While the ramp
runs in the fast range each row carries half of 127 x IBIAS (0.64 mA), so the
drop along the bar and the riser lifts the bottom plates and the ramp starts
higher by about the mean lift. The bars are 3.0 um and the riser 5.0 um wide.
The extracted netlist holds capacitance only, so no bench sees this drop. The
table gives it as computed from the drawn geometry with every unit on and
the Metal1 sheet resistance of the kit's Magic extraction rules, 110 mohm/sq
typical and 135 mohm/sq at the high corner (in parentheses). The upper row
lifts about 15 % less because its part of the riser is shorter.

======================================  ==================  ==================
Drawing                                 Mean lift, lower    Largest lift,
                                        row                 lower row
======================================  ==================  ==================
0.3 um bars, 0.6 um riser (db23541)     29 mV (36 mV)       37 mV (45 mV)
3.0 um bars, 5.0 um riser (5cfe950)     3.1 mV (3.8 mV)     3.8 mV (4.7 mV)
======================================  ==================  ==================

The ramp rises at about 100 mV/ns in the fast range, so the old lift
shortened the fast-range pulse by about 0.3 ns (3 %) and the present one by
0.03 ns. The present lift is below the 6.4 mV that the 5 ohm limit on the
VSTART source allows at 1.27 mA.

Current DAC layout
------------------

The current DAC array is drawn by ``layout/idac_array.tcl`` as 18 x 10 equal
units of 7.5 x 12.155 um: a core of 16 x 8 units, which holds the 127 output
units and the reference, inside a ring of 52 dummy units. Each unit has its
12u/2.6u source as two 6 um fingers in an NWell on VDD, and its steering pair
as two fingers of 1 um each in a well of its own on the bit's source drain.
Every other row is mirrored, so the sources of two rows share one VDD well.
The array with its substrate tie ring is 17,345 um2 in a box of 140.3 um by 123.6 um
(figure ``idac_array.area_um2`` of the idac configuration). The 128 real
units fill 24.4 % of it with gate, and the dummies another 9.9 %.
The picture is drawn by ``make layout_picture``.

.. image:: idac_layout.png

The core is common-centroid by bit. Bit 6 fills a checkerboard, and bit 5
takes half of the other cells, so both spread over the whole array. Bits 1 to
4 keep to the middle rows, and the reference and bit 0 take the two centre
cells of one diagonal. Every bit is placed in pairs turned by 180 degrees
about the array centre, so the centroids of bits 1 to 6 fall exactly on the
centre, and the reference and bit 0 are placed symmetrically about it. A
linear gradient of threshold or of the source drains' IR drop therefore
cancels in every bit but bit 0, whose single unit sits one cell from the
reference.

Every unit is the same cell with six Metal2 taps (RAMP, GR, PBIAS, X, GS and
VSTART) at the same places. Each row carries Metal3 tracks over its devices,
one for every net of every bit but RAMP, and a unit's taps differ only in the
track that they reach. RAMP runs on Metal4 at the shared edge of each pair of
rows, with no neighbour on its layer. The Metal1 of the source columns covers both gate
fingers of every unit, so the gate line PBIAS is shielded from the tracks
above, whose gate lines swing by about a volt on every code change (design
notes, Gate line kicked by a code step). Metal4 lines at the sides of the
array join the rows and hold the ports. The dummies tie every terminal to
VDD, so they carry no current and LVS drops them. The array uses no layer
above Metal4, so the 100 um square MIM that holds the off level VOFF of the
bias block (still a schematic) is meant to sit over it.

The linearity is measured on the extracted array with every unit's own
mismatch draw (``benches/current.sp``, the idac configuration's ``current``
bench, middle range, RAMP at 1.3 V). The bench solves code 0, each bit alone
and four full codes, builds every code from its bits' steps, and fails when a
full code differs from the sum of its bits by more than 0.005 LSB. The table
gives the worst INL against the end-point line and the worst DNL over the 20
samples at tt in the clean-clone CI run of revision dee9460. In every sample
the four full codes agreed with the sums of their bits within 1e-5 LSB.

=============================  ===============================  =================  ========
Figure                         Over the 20 samples              Without mismatch   Limit
=============================  ===============================  =================  ========
INL, codes 0 to 127            0.104 to 0.281 LSB (sample 7)    5e-7 LSB           0.5 LSB
DNL, 127 steps                 0.083 to 0.468 LSB (sample 7)    9e-7 LSB           none
Code 127, middle range         12.451 to 13.278 uA              12.706 uA          none
Code 127, fast range           1263.4 to 1283.6 uA              1270.2 uA          none
Code 127, slow range           124.6 to 134.2 nA                127.55 nA          none
=============================  ===============================  =================  ========

The spread of the full-scale current comes mostly from the single reference
unit, whose error scales every code alike and is trimmed out with the
capacitor code. The INL and DNL measure the output units against each other.

The column without mismatch is from ``signoff sim signoff/idac.toml current
--corner tt --samples 0`` at revision d808c1c, before RAMP moved to Metal4 and
the source gates were covered. Those changes add wiring capacitance only and
leave the DC currents alone.

The whole-circuit benches simulate the extracted array with the devices of
each bit merged into one of m units (``scripts/merge_units.py``), which keeps
the bit's spread summed (the kit divides it by sqrt(m W L)) and the device
count of the schematic. The merge takes 1,080 transistor fingers to 48 and
drops the 312 fingers of the dummies. With the merged and with the full
extraction, the fast bench at tt gave the same code 127 width of 10.143 ns.

The kit's antenna deck finds no gate over its ratios in either drawn block,
and the layout rules that the project measures hold (README, results of the
idac configuration).

RAMP runs on Metal4 through the array, one minimum-width line on the shared
edge of each pair of rows with no neighbour on its layer, so the array adds
101 fF of wiring to RAMP in Magic's extraction (29 fF of it to VSS). With
RAMP on a Metal3 track beside VSTART it was 319 fF, which lengthened the
untrimmed middle-range width by about 3 % (design notes, Ramp capacitance of
the drawn array).
