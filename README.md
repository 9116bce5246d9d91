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
estimated wire loads, except the capacitor DAC, which is extracted from its
drawn layout in the same run. Corner names: tt is 3.3 V and 27 C, ss_hot
3.0 V and 70 C, ss_cold 3.0 V and 0 C, ff_cold 3.6 V and 0 C, and a suffix
such as `_temp_70` moves a corner to that temperature. A row with no value is
open, with the reason from `signoff/pending`.

<!-- results table: written by scripts/results_table.py, do not edit by hand -->
<!-- end of results table -->

The drawn capacitor DAC is shown below (`make layout_picture`). Its area is
given by the `cdac.area_um2` figure of the cdac configuration.

![Drawn capacitor DAC](doc/cdac_layout.png)

The plot below is the first pulse of the main bench at tt, written by
`make main`.

![First pulse of the main bench](doc/main_pulse.png)

### Simulation cost

CI_COST_PLACEHOLDER

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, Netgen,
KLayout with its Python module, and the sign-off tool `signoff`, which this
project uses but does not contain. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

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

Write the results table of this page from the last `signoff run` of both
configurations:

    make results

`make` alone netlists every schematic into `build/` and draws the capacitor
DAC into `build/layout/cdac.gds`. CI (`.ci/run`) netlists
from source, runs `signoff run` on every configuration in `signoff/`, prints
`signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, one schematic each |
| src/ | Current DAC and top level in SPICE, with estimated wire loads |
| layout/ | Magic script that draws the capacitor DAC |
| benches/ | Decks of the specification rows, bench models of the site devices, the crossing configuration |
| benches/blocks/ | Block testbenches used while sizing, run by hand and by `make crossings` |
| scripts/ | Pulse measurement of the main bench and its plot, the crossing runs and their table, the layout rule measurements, the layout picture and the results table |
| signoff/ | Sign-off configuration, locked limits and the list of open items |
| tests/ | Tests of the measurements, test cases and planted faults |
