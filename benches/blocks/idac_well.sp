Current DAC unit well against the substrate
.lib cornerDIO.lib dio_ff
.temp 70

* one unit's well on the reference's source drain and on an output's
* Levels are the slow range at ff, 3.6 V, 70 C: the reference sits at PBIAS less
* its cascode drop, the outputs where the second follower holds them.
vref xref 0 3.32
vout xout 0 dc 2.06 ac 1
xwell_ref xref 0 ddnwpsub l=4.86u w=2.97u
xwell_out xout 0 ddnwpsub l=4.86u w=2.97u

* the isolation box with its inner well tied out, which has the same outer junction,
* and 64 units in one diode
vcheck xcheck 0 3.32
xwell_check xcheck xcheck 0 isolbox l=4.86u w=2.97u
vbit xbit 0 2.06
xwell_bit xbit 0 ddnwpsub l=4.86u w=2.97u mf=64

.control
* compare the default gmin with 1e-15
* ngspice puts gmin across each of the diode's four junctions, which at 1e-12 S
* hides the junction leakage.
foreach conductance 1e-12 1e-15
  option gmin=$conductance
  op
  let ref_fa = -vref#branch * 1e15
  let out_fa = -vout#branch * 1e15
  let check_fa = -vcheck#branch * 1e15
  let bit_fa = -vbit#branch * 1e15
  let left_fa = ref_fa - out_fa
  let left_pct = left_fa * 1e-15 / 1n * 100
  echo "gmin $conductance S: well leakage at 70 C $&ref_fa fA at the reference, $&out_fa fA at an output"
  echo "  isolation box at the reference level $&check_fa fA, 64 units at an output $&bit_fa fA"
  echo "  left over a unit: $&left_fa fA, $&left_pct % of a 1 nA unit"
end

* capacitance at the output level
ac lin 1 1e6 1e6
let capacitance_ff = abs(imag(vout#branch)) / (2 * pi * 1e6) * 1e15
echo "well capacitance at an output's source drain: $&capacitance_ff fF"
.endc
.end
