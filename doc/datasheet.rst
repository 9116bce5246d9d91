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

==============  =========  ============  =============================================
Port            Direction  Level         Function
==============  =========  ============  =============================================
VDD, VSS        supply     3.0 to 3.6 V  Analog supply and pulse amplitude
VDDL            supply     1.08-1.32 V   Low side of the level shifters
TRIG            input      VDD logic     Rising edge starts a pulse
IBIAS           input      current       Unit current sunk by the bench
VSTART          input      0.8 V         Ramp start, sinks 127 x IBIAS at all times
VSTOP           input      1.8 V         Comparator threshold, gate load only
IDAC[6:0]       input      VDDL logic    Current code, width is proportional to 1/code
CDAC[7:0]       input      VDDL logic    Capacitor code, the trim
SEL[1:0]        input      VDDL logic    Site select
SITE0 to SITE3  output     VDD           Pulse to the device sites, unselected at VSS
PULSE_LV        output     VDDL logic    Copy of the pulse for the trim logic
==============  =========  ============  =============================================

Operation
---------

Between pulses the precharge switch holds RAMP at VSTART and every current DAC
unit conducts, either into RAMP or into VSTART as its code bit says. A rising
edge of TRIG makes a set pulse of 2 to 3 ns, which opens the precharge switch
and sets the pulse latch. The ramp then rises until the comparator trips, which
resets the latch, closes the precharge switch and ends the pulse. The latch is
re-armed about 35 ns (tt) after the pulse ends, so an edge during a pulse or
just after it is ignored. IDAC code 0 holds the latch reset.

You must observe these conditions:

* The trigger period must exceed the width plus 100 ns.
* Change the codes and SEL only between pulses. After an IDAC code change,
  wait for the code-to-trigger settling time before the next trigger. In the
  middle range the RAMP current is within 0.1 % of its final value 2.6 us
  after a change from 63 to 64 (schematic, tt,
  ``benches/blocks/idac_code_step.sp``, revision d7815be), and a trigger
  100 ns after that
  change gave a width 0.09 % short of the settled one in the main bench at
  tt. In the slow range the same step took 0.85 ms to 0.1 % before the
  off-level node VOFF was given its present hold capacitor, and it has not
  been measured since, so allow 1 ms.
* After a range change or at power-up, start from the new operating point.
  The RAMP current comes within 1 % of its final value 2.3 us after the
  later of supply and IBIAS in the fast range, 33 us in the middle range and
  2.2 ms in the slow range, worst over the corners (schematic,
  ``benches/idac_startup.sp``, revision b51c09a). The middle and slow figures
  are set by the gate line of the current DAC, whose 10 to 12 pF the reference
  unit charges with its own transconductance.
* Drive VSTART from at most 5 ohm. It carries 127 x IBIAS at all times, so its
  source resistance shifts the ramp start by 1.27 mA x R in the fast range
  (0.6 % of the width at 5 ohm). The benches use 2 ohm with a 1 nF bypass.
* Drive VSTOP from at most 100 ohm with its own bypass.

Trim
----

Trim at the middle range, code 127. Measure the width at capacitor codes 165
and 205, fit width = a x code + b, and measure the predicted code. Because the
width rises with the capacitor code, only the neighbour on the side of 1 us
can be closer, so measure that one and keep the closer of the two. You can skip
the neighbour when the predicted width is within a quarter of the fitted step
(a) of 1 us, because with the DNL within 0.5 LSB no step is shorter than half of
a. The trimmed
codes of the last sign-off run are given in the README with that run.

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
  finger with 0.5 um of width for each unit, so every unit's bottom plate is
  wired and switched alike. The schematic has the same 32 slices.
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
whole-circuit figures come from the schematic of every block with estimated
wire loads and the capacitor DAC extracted from its layout. The DNL, the
area and the layout rule figures come from the extracted or drawn capacitor
DAC alone. The block figures at the crossing corners are in the record of the
crossing runs, which is written by ``make crossings``.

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
Slow range, code 1                     12.319 ms        12.541 ms
=====================================  ===============  ===============

Every width holds within 0.003 % except the slow range's code 1. Its width
moved by 1.8 %, and with the cap at a quarter and an eighth it gave 12.424
and 12.470 ms, so it scatters by about 1 % rather than converging (design
notes, Slow code 1 against the step cap). Its ratio row has a limit of 8 %,
and the scatter is listed as an open item.
