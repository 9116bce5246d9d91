# dahrampulse

dahrampulse is a triggered write-pulse generator for an IHP SG13G2 process-monitor
test chip. One channel puts pulses from 10 ns to 12.7 ms (a 120 dB range) straight
onto ferroelectric capacitors and tunnel junctions built beside it, so that
switching-kinetics curves are not limited by the RC of probes and cables. It runs
on sg13_hv devices from 3.0 to 3.6 V and 0 to 70 C.

The pulse is made by ramp-and-compare. A rising edge of TRIG opens a precharge
switch, a 7-bit current DAC charges an 8-bit MIM capacitor DAC from VSTART
(0.8 V), and a hysteretic comparator ends the pulse at VSTOP (1.8 V). Every
current DAC unit steers its current either into the ramp or into VSTART, so no
source drain moves when a pulse starts. The capacitor code is the trim.

```
 TRIG -> edge_detect -SETB-> pulse_latch -RUN-> driver -PULSE-> site_mux -> SITE0..SITE3
                               ^      | PRE              |          ^
                          RESET|      v                  v          | SEL (level shifted)
 VSTOP -> comparator <---- RAMP <-- cdac <- VSTART    ls_down -> PULSE_LV
            ^ NBIAS          ^       ^ CDAC[7:0] (level shifted)
         bias_gen           idac <-- IBIAS, IDAC[6:0] (level shifted)
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Failures met while
building the blocks are in [doc/design_notes.rst](doc/design_notes.rst), the
reviews of the plan and of the later changes are in
[doc/design_review.rst](doc/design_review.rst), and the runs at the crossing
corners are in [doc/crossings.rst](doc/crossings.rst).

## Results

The table below is written by `make results` (`scripts/results_table.py`)
from the `spec/values.csv` files of one `signoff run` of each configuration.
Its caption names that run. Each row gives the worst value over the corners
and samples with the run it came from, the typical value, and the view. The
whole-circuit benches simulate every block from its schematic netlist with
estimated wire loads, except the capacitor DAC and the current DAC array,
which are extracted from their drawn layouts in the same run (view
"extracted cdac, idac_array"). Corner names: tt is 3.3 V and 27 C, ss_hot
3.0 V and 70 C, ss_cold 3.0 V and 0 C, ff_cold 3.6 V and 0 C, and a suffix
such as `_temp_70` moves a corner to that temperature. A row with no value is
open, with the reason from `signoff/pending`.

<!-- results table: written by scripts/results_table.py, do not edit by hand -->
Configuration `signoff/pulsegen.toml`, the CI run (.ci/run on a clean clone) of revision dee9460 on 2026-12-25:

| Figure | Value | Where | Typical (tt) | Runs | View | Limit | Status |
|---|---|---|---|---|---|---|---|
| Pulse at the selected site, independent of trigger width, re-arms, other sites quiet (typical) | 1 | tt | 1 | 1 | schematic, extracted cdac, idac_array | at least 1 | met |
| Pulse at the selected site, independent of trigger width, re-arms, other sites quiet | 1 | tt | 1 | 4 | schematic, extracted cdac, idac_array | at least 1 | met |
| Width error after trim, middle range codes 16 to 127 | 0.242 | ss_cold | 0.19 | 4 | schematic, extracted cdac, idac_array | at most 3 % | met |
| Width error after trim, middle range codes 16 to 127, mismatch samples | 1.124 | tt sample 18 | 20 values | 20 | schematic, extracted cdac, idac_array | at most 4 % | met |
| Fast range code 127, trigger to end of pulse at the farthest site | 11.41 | ss_cold | 11.3 | 4 | schematic, extracted cdac, idac_array | at most 14 ns | met |
| Pulse peak at the farthest site, share of the supply, into 1 pF | 100.5 | ff_cold | 100.6 | 4 | schematic, extracted cdac, idac_array | at least 95 % | met |
| Rising edge at the farthest site, 10 to 90 %, into 1 pF | 0.7376 | ss_hot | 0.5336 | 4 | schematic, extracted cdac, idac_array | at most 2 ns | met |
| Falling edge at the farthest site, 90 to 10 %, into 1 pF | 0.5608 | ss_hot | 0.4222 | 4 | schematic, extracted cdac, idac_array | at most 2 ns | met |
| Slow range code 1 against 127 times its own code 127 width, at 70 C | 0.6081 | ss_hot temp=70 | 0.5592 | 4 | schematic, extracted cdac, idac_array | at most 8 % | met |
| Supply current between pulses, middle range, bench currents excluded | 55.06 | tt | 55.06 | 1 | schematic, extracted cdac, idac_array | at most 80 uA | met |
| Bias current within 10 % of final after the supply reaches 90 %, fast and slow supply ramps | 0.3859 | ss_hot | 2 values | 8 | schematic, extracted cdac, idac_array | at most 10 us | met |
| Middle range RAMP current within 1 % of final after the later of supply at 90 % and IBIAS, worst of four cases | 32.89 | ss_hot | 30.55 | 4 | schematic, extracted cdac, idac_array | at most 10 us | missed, open: out of reach with the diode-connected reference, best 33.0 us at ss_hot against 10 us (tt 30.6, ss_cold 29.5, ff_cold 29.4 us; signoff sim idac_startup, revision b51c09a) after three recorded attempts: 68.9 us at tt with the 30 um VF capacitor on VSS (revision c04afef), 28.1 us at tt with the VOFF capacitor tied to VDD (03829c7), 30.6 us at tt with the VF capacitor also on VDD and a 1u x 5u divider (d7815be). The reference settles its gate line (11.5 pF with the tail boost and the bench's 2 pF, 2.18 uS at tt) to 1 % in no less than 24.3 us at 100 nA (benches/blocks/idac_gate_line.sp); 10 us needs a buffer on PBIAS, a change of the architecture |
| Slow range RAMP current within 1 % of final after the later of supply at 90 % and IBIAS, worst of four cases | 2233 | ss_hot | 1887 | 4 | schematic, extracted cdac, idac_array | at most 1000 us | missed, open: out of reach with the diode-connected reference, best 2184 us at ss_hot against 1000 us (tt 1843, ss_cold 1612, ff_cold 1649 us; signoff sim idac_startup, revision b51c09a) after three recorded attempts: 1775 us at tt (revision c04afef), 1841 us at tt (03829c7), 1843 us at tt (d7815be). The gate line (9.9 pF, 25.2 nS at tt and 1 nA) settles to 1 % in no less than 1.81 ms; 1 ms needs a buffer on PBIAS |
| Real-number model against transistors, 1 us width | 0.3104 | tt | 0.3104 | 4 | model against schematic, extracted cdac, idac_array | at most 2 % | met |
| Trim search result against the best capacitor code, self-checking bench | 1 | tt | 1 | 1 | RTL in Icarus, model as plant | at most 1 codes | met |
| Failed checks in the self-checking bench of the trim search | 0 | tt | 0 | 1 | RTL in Icarus, model as plant | at most 0 | met |
| Outputs unknown after reset, Icarus | 0 | tt | 0 | 1 | RTL in Icarus | at most 0 | met |
| Routing violations after the stock OpenROAD flow | 0 | tt | 0 | 1 | routed gates, OpenROAD | at most 0 | met |
| Worst setup slack at the slow and fast corners, 5 % derate, 200 MHz | 0.1044 | tt | 0.1044 | 1 | routed gates, OpenROAD | at least 0 ns | met |
| Worst hold slack at the slow and fast corners, 5 % derate | 0.1122 | tt | 0.1122 | 1 | routed gates, OpenROAD | at least 0 ns | met |
| Reciprocal width against current code, INL over the middle range (model) | 0.1356 | ss_hot | 0.1313 | 4 | model | at most 0.5 LSB | met (stretch) |
| Width error of code 127 before trim, middle range (typical) | 7.686 | tt | 7.686 | 1 | schematic, extracted cdac, idac_array | at most 10 % | met (stretch) |
| Fast range code 127 after the middle-range trim, 50 % to 50 % at the farthest site, within 15 % of 10 ns | 10.39 | ff_cold | 10.23 | 4 | schematic, extracted cdac, idac_array | 8.5 to 11.5 ns | met |
| Slow range code 127 after the middle-range trim at 70 C, within 5 % of 100 us | 98.14 | ss_hot temp=70 | 97.72 | 4 | schematic, extracted cdac, idac_array | 95 to 105 us | met |
| Ranges (fast, middle, slow) whose whole-circuit operating point converges, at 0 and 70 C | 3 | tt temp=0 | 2 values | 8 | schematic, extracted cdac, idac_array | at least 3 | met |
| Fast range RAMP current within 1 % of final after the later of supply at 90 % and IBIAS, worst of four cases; same settling as the bias generator | 2.251 | ss_hot | 1.912 | 4 | schematic, extracted cdac, idac_array | at most 10 us | met |
| Leakage into or out of RAMP at 70 C, DC with RAMP at 0.8, 1.0 and 1.85 V: the off RAMP-side cascodes of the current DAC at codes 0 and 1, the capacitor DAC at code 0 with the precharge switch open, and the comparator input. Not included: the off bits' floating bottom plates at a trimmed code, which pass their switches' leakage to RAMP through their MIM (-0.08 pA at code 190, ff, 3.6 V, benches/blocks/cdac_leakage.sp), MIM dielectric leakage, which the kit does not model, and the current DAC wells, which load the source drains and not RAMP (slow bench) | 12.84 | ff_cold temp=70 | 8.457 | 4 | schematic, extracted cdac, idac_array | at most 30 pA | met |
| Highest site level before the first trigger, share of the supply, references present before a 10 us supply ramp, fast range | 0.4956 | ss_cold | 0.3634 | 4 | schematic, extracted cdac, idac_array | at most 10 % | met |
| Fast range first pulse against a settled one, triggered 5 us after the supply passes 90 %, references present before the supply | 0.02487 | ss_hot | 0.02088 | 4 | schematic, extracted cdac, idac_array | at most 0.1 % | met |
| Real-number model against transistors, fast range code 127 | 1.576 | ss_hot | 1.348 | 4 | schematic, extracted cdac, idac_array | at most 2 % | met |

Configuration `signoff/cdac.toml`, the CI run (.ci/run on a clean clone) of revision dee9460 on 2026-12-25:

| Figure | Value | Where | Typical (tt) | Runs | View | Limit | Status |
|---|---|---|---|---|---|---|---|
| Worst differential nonlinearity of ramp-node capacitance over all 255 code steps | 0.2158 | ff_cold | 0.1962 | 4 | extracted layout | at most 0.5 LSB | met |
| LU.b: largest distance from any point of N+ Activ outside NWell to a contacted substrate tie | 11.47 | tt | 11.47 | 4 | extracted layout | at most 20 um | met |
| Spaces beside wide lines under 0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 0.6 um past 10 um of width and run, and 5 um on TopMetal2 | 0 | tt | 0 | 4 | extracted layout | at most 0 | met |
| Gates over the kit's antenna rules (Ant.a to Ant.i), each gate counted once for each rule over all its metal or via layers | 0 | tt | 0 | 4 | extracted layout | at most 0 | met |

Configuration `signoff/idac.toml`, the CI run (.ci/run on a clean clone) of revision dee9460 on 2026-12-25:

| Figure | Value | Where | Typical (tt) | Runs | View | Limit | Status |
|---|---|---|---|---|---|---|---|
| INL of the RAMP current against current code 0 to 127, middle range, RAMP at 1.3 V, end-point line, extracted array, mismatch samples | 0.2813 | tt sample 7 | 20 values | 20 | extracted layout | at most 0.5 LSB | met |
| LU.b: largest distance from any point of N+ Activ outside NWell to a contacted substrate tie | 0 | tt | 0 | 4 | extracted layout | at most 20 um | met |
| Spaces beside wide lines under 0.22 um on Metal1, 0.24 um on Metal2 to Metal5, 0.6 um past 10 um of width and run, and 5 um on TopMetal2 | 0 | tt | 0 | 4 | extracted layout | at most 0 | met |
| Gates over the kit's antenna rules (Ant.a to Ant.i), each gate counted once for each rule over all its metal or via layers | 0 | tt | 0 | 4 | extracted layout | at most 0 | met |
<!-- end of results table -->

The drawn capacitor DAC is shown below (`make layout_picture`). Its area is
43,964 um2 (figure `cdac.area_um2` of the cdac configuration in the same CI
run), the 244.9 um by 179.5 um bounding box of the array with its switches and ties.

![Drawn capacitor DAC](doc/cdac_layout.png)

The drawn current DAC array is shown below. Its area is 17,345 um2 (figure
`idac_array.area_um2` of the idac configuration in the same CI run), the
140.3 um by 123.6 um box of 18 x 10 units with the substrate tie ring. The
128 real units fill 24.4 % of it with gate and the 52 dummies another 9.9 %.
Both arrays together take 0.061 mm2.

![Drawn current DAC array](doc/idac_layout.png)

The plot below is the first pulse of the main bench at tt, written by
`make main` at revision 0887273 (schematic blocks, extracted cdac).

![First pulse of the main bench](doc/main_pulse.png)

### Simulation cost

The CI run of revision dee9460 on a clean clone took 1,350 s (22.5 minutes)
on 8 cores, within the 30 minutes that CI aims at, and its user CPU time was 137.6 minutes (`times` at the end of
`.ci/run`). `signoff run signoff/pulsegen.toml` took 1,139 s of it, including
the four planted faults (299 s), the current DAC array's configuration 141 s
and the capacitor DAC's 12 s. The whole-circuit benches simulate both arrays
extracted, with each bit of the current DAC merged into one device, so they
hold about the device count of the schematic. The charge tolerance of 5e-15 C
that they now take costs about 15 % more steps: a middle-range pulse of the
trim bench takes 1,506 to 1,628 accepted steps (1,300 to 1,406 before), and a
slow-range pulse up to 3,668. The main bench runs its eleven pulses in one
transient. The clean-clone CI run of revision de8aa4f, which adds the
operating-point count and documents, took 1,384 s (23.1 minutes) and 138.8
minutes of user CPU, with the same verdicts. The clean-clone CI run of
revision d1a43c8, which changes only documents, took 1,793 s (29.9 minutes) and
186.4 minutes of user CPU, with the same verdicts; that CPU time is above the
180 minutes that CI must stay under, and its cause was not traced. The previous clean-clone run, of revision 3e7c98c with the current
DAC as a schematic, took 2,214 s and 143.4 minutes of CPU on a more heavily
loaded machine (its bench runs summed to 14,068 s of wall time against 6,370 s
here).

<!-- cost table: written by scripts/run_cost.py, do not edit by hand -->
Wall seconds of each bench run of configuration `signoff/pulsegen.toml` in the CI run (.ci/run on a clean clone) of revision dee9460 on 2026-12-25, one ngspice thread a run (the flow runs on two cores).

| Bench | Runs | Seconds, summed | Longest run, s | Accepted steps of each transient |
|---|---|---|---|---|
| trim | 24 | 3285 | 158 (tt_sample_4) | 1,506 to 1,628 |
| main | 4 | 867 | 222 (ff_cold) | 17,972 to 18,691 |
| model | 4 | 656 | 169 (ss_hot) | not printed |
| slow | 4 | 465 | 118 (ss_hot_temp_70) | 1,532 to 3,668 |
| powerup | 4 | 281 | 76 (tt) | 8,031 to 8,737 |
| fast | 4 | 232 | 62 (ff_cold) | 1,237 to 1,628 |
| logic | 1 | 168 | 168 (tt) | not printed |
| idac_startup | 4 | 168 | 45 (ss_cold) | not printed |
| flow | 1 | 117 | 117 (tt) | not printed |
| op | 8 | 98 | 19 (ff_cold_temp_70) | not printed |
| leakage | 4 | 25 | 8 (ss_hot_temp_70) | not printed |
| startup | 4 | 7 | 2 (ss_hot) | not printed |
| reset | 1 | 1 | 1 (tt) | not printed |
| all | 67 | 6370 | | |
<!-- end of cost table -->

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Netgen,
KLayout with its Python module, and the sign-off tool `signoff`, which this
project uses but does not contain. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Build everything and sign off the generator, the two commands that CI runs for
each configuration:

    make
    signoff run signoff/pulsegen.toml

The drawn arrays have configurations of their own, `signoff/cdac.toml` and
`signoff/idac.toml`, which run in a few minutes. The generator's run takes
most of CI's time (Simulation cost). It also runs the model bench at
every corner, the trim search's testbench and reset test in Icarus, and the
OpenROAD flow of the trim search, which needs the flow under `$FLOW_HOME`
(`/opt/orfs/flow` by default), Icarus Verilog, Yosys and OpenROAD.

Run the whole generator at typical, printing its figures and plotting one pulse
into `doc/main_pulse.png`:

    make main

Run the tests of the project's own measurements:

    make test

Run each block's shortest testbench at the crossing corners of the supply,
temperature and passive ranges, and the fast and slow ranges of the whole
generator at the two passive crossings, then write the record
`doc/crossings.rst`:

    make crossings

It runs outside CI, two simulations at a time. It writes the record whatever
the runs gave, and then fails if a row was missed or a run failed.
`make crossings CROSSINGS_WHOLE=fast` leaves the slow range out.

Check that the widths do not depend on the step cap, by running each
whole-circuit bench at typical with its cap as set and halved:

    make step-check

Run the trim bench at every corner with current codes 31 and 63 as well as
the binary codes that sign-off measures:

    make trim-codes

Fit the model at every corner and run every current code of the three ranges
on it, writing `doc/model_records.rst` and the parameter files in
`model/params`, which are records only (the logic bench fits its own plant
in its run):

    make model-records

Plot the datasheet's curves from the last `signoff run` of the generator and
the model records:

    make plots

Write the results table of this page from the last `signoff run` of every
configuration:

    make results

`make` alone netlists every schematic into `build/`, copies the hand-written
current DAC array there, draws the capacitor DAC and the current DAC array
into `build/layout/`, and extracts both arrays with their units merged for the
whole-circuit benches (`build/extracted/cdac_merged.spice` and
`build/extracted/idac_array_merged.spice`). `make layout_picture` draws the
pictures of both arrays below. CI (`.ci/run`) netlists
from source, runs `signoff run` on every configuration in `signoff/`, prints
`signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic each |
| src/ | Current DAC array, current DAC and top level in SPICE, with estimated wire loads between the blocks |
| layout/ | Magic scripts that draw the capacitor DAC and the current DAC array |
| benches/ | Decks of the specification rows, bench models of the site devices, the crossing configuration |
| benches/blocks/ | Block testbenches used while sizing, run by hand and by `make crossings` |
| benches/model/ | Block and whole-circuit decks of the model bench |
| model/ | Real-number model of the generator and its fitted parameters at each corner |
| rtl/ | Trim search logic |
| tb/ | Testbench and reset test of the trim search, width sweep of the model |
| flow/ | OpenROAD flow script, configuration and constraints of the trim search |
| scripts/ | Pulse measurement of the main bench and its plot, the model bench and its fit, the model records, the jitter estimate, the crossing runs and their table, the layout rule and antenna measurements, the merges of the extracted arrays, the layout pictures, the datasheet plots, the results table and the cost table |
| signoff/ | Sign-off configuration, locked limits and the list of open items |
| tests/ | Tests of the measurements, test cases and planted faults |
