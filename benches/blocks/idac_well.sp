Current DAC unit well against the substrate
.lib cornerDIO.lib dio_ff
.temp 70

* one unit's well on its source drain X, about 6 um x 4 um, to VSS
* X sits just below VDD at 3.6 V and 1 nA a unit, and the kit's deep-NWell diode
* stands in for the plain NWell, for which the kit has no model.
vx x 0 dc 3.45 ac 1
xwell x 0 ddnwpsub l=6u w=4u

.control
op
let leakage_fa = -vx#branch * 1e15
let share_ppm = leakage_fa * 1e-15 / 1n * 1e6
ac lin 1 1e6 1e6
let capacitance_ff = abs(imag(vx#branch)) / (2 * pi * 1e6) * 1e15
echo "well leakage at 70 C: $&op1.leakage_fa fA, $&op1.share_ppm ppm of a 1 nA unit"
echo "well capacitance at X: $&capacitance_ff fF"
.endc
.end
