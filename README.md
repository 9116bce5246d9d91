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
building the blocks are in [doc/design_notes.rst](doc/design_notes.rst), and the
review of the plan is in [doc/design_review.rst](doc/design_review.rst).

## Results

All figures are from the schematic netlists with estimated wire loads, simulated
in ngspice by `signoff run signoff/pulsegen.toml` (the CI run of this
revision). The bench is named in the table; tt is 3.3 V and 27 C, and the other
corners are ss_hot (3.0 V, 70 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C).

| Figure | Value | Corner | Bench | Limit |
|---|---|---|---|---|
| Main function (pulse_ok) | 1 | tt | main | 1 |
| Supply current between pulses, middle range | 55.6 uA | tt | main | 80 uA |
| Trimmed width error, middle codes 16 to 127 | 1.20 % | tt | trim | 3 % |
| Trimmed width error, worst corner | 1.48 % | ss_hot | trim | 3 % |
| Trimmed width error, worst of 20 mismatch samples | 1.66 % | tt | trim | 4 % |
| Width error of code 127 before trim | 5.8 % | tt | trim | 10 % (stretch) |
| Trimmed capacitor code | 193 (175 to 215 over corners) | tt | trim | |
| Widths at middle codes 16, 32, 64, 127 after trim | 7.842, 3.926, 1.968, 0.998 us | tt | trim | |
| Fast range code 127, trigger to end at the farthest site | 11.43 ns (11.62 ns worst) | tt (ss_cold) | fast | 14 ns |
| Fast range code 127, width at the farthest site | 10.35 ns (10.05 to 10.47 ns) | tt (all) | fast | 8.5 to 11.5 ns (own row) |
| Pulse peak at the farthest site, share of VDD | 100.6 % | tt | fast | 95 % |
| Site edges 10 to 90 %, into 1 pF | 0.53 ns rise, 0.42 ns fall (0.74 ns worst) | tt (ss_hot) | fast | 2 ns |
| Bias start-up after the supply reaches 90 % | 0.25 us | tt | startup | 10 us |
| Slow range code 1 against 127 times code 127, 70 C | not measured, see below | | slow | 8 % |

The slow bench does not yet give a figure. ngspice stops with "timestep too
small" at the comparator trip of the slow-range pulse, and at ff_cold its
operating point at 1 nA fails. The RAMP leakage at 70 C was measured only on
the current DAC alone (`benches/blocks/idac_leak.sp`, schematic): 28 pA at ss and
742 pA at ff with RAMP at 1.0 V, against a 30 pA budget. Both are open items in
`signoff/pending`.

The plot below is the first pulse of the main bench at tt, written by
`make main`.

![First pulse of the main bench](doc/main_pulse.png)

The whole circuit (about 640 MOS devices and 255 MIM units) costs about 20 ms
of one core for each accepted time step (1003 steps in 21 s, one middle-range
pulse at tt). The middle-range benches cap the step at 2 ns, so one 1 us pulse
costs about 1,100 steps. The trim bench runs 17 pulses and takes 6 to 8 minutes
a run, the main bench 11 pulses in about 5 minutes. The whole CI run of this
revision (`.ci/run` on a clean clone) took 44 minutes on 8 cores, of which the
specification check took 39 minutes. The trim bench with its 20 mismatch samples
is most of it, so a 2-core machine needs a cheaper mismatch run.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice and the sign-off
tool `signoff`, which this project uses but does not contain. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Run the whole generator at typical, printing its figures and plotting one pulse
into `doc/main_pulse.png`:

    make main

Run the tests of the project's own measurements:

    make test

Run each block's shortest testbench at the crossing corners of the supply,
temperature and passive ranges, and the fast range of the whole generator at the
two passive crossings, then write the record `doc/crossings.rst`:

    make crossings

It runs outside CI, two simulations at a time, in about 5 minutes. It writes
the record whatever the runs gave, and then fails if a row was missed or a run
failed.
`make crossings CROSSINGS_WHOLE="fast slow"` adds the slow range.

`make` alone netlists every schematic into `build/`. CI (`.ci/run`) netlists
from source, runs `signoff run` on every configuration in `signoff/`, prints
`signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic each |
| src/ | Current DAC and top level in SPICE, with estimated wire loads |
| benches/ | Decks of the specification rows, bench models of the site devices, the crossing configuration |
| benches/blocks/ | Block testbenches used while sizing, run by hand and by `make crossings` |
| scripts/ | Pulse measurement of the main bench and its plot, the crossing runs and their table |
| signoff/ | Sign-off configuration, locked limits and the list of open items |
| tests/ | Tests of the measurements, test cases and planted faults |
