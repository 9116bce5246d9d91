* Current DAC output in each range
.include ../../src/idac.spice

.param ibias_value=100n
.csparam vsupply='vdd'

* supplies, RAMP held by a source
vdd vdd 0 {vdd}
vstart vstart 0 0.8
vramp ramp 0 1.3
ibias ibias 0 {ibias_value}

* code 127 from the level shifter outputs, 2 kohm each
rd0 vdd d0 2k
rd1 vdd d1 2k
rd2 vdd d2 2k
rd3 vdd d3 2k
rd4 vdd d4 2k
rd5 vdd d5 2k
rd6 vdd d6 2k

* comparator tail boost on PBIAS
xboost boost pbias vdd vdd sg13_hv_pmos w=96u l=2.6u ng=8
xboost_mirror boost boost 0 0 sg13_hv_nmos w=10u l=1u ng=2

xdac ramp vstart ibias pbias d0 d1 d2 d3 d4 d5 d6 vdd 0 idac

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13 abstol=1e-14

.control
echo "ibias ramp_V current_A ratio_to_127_ibias"
set compliance_worst = 0
foreach range 10u 100n 1n
  alterparam ibias_value = $range
  reset

  * read RAMP's current at the ends of its swing and in the middle
  set point = 0
  foreach level 0.8 1.3 1.85
    alter vramp dc = $level
    op
    let current = vramp#branch
    let ratio = current / (127 * $range)
    echo "$range $level $&current $&ratio"
    set current_$point = $&current
    let point = $point + 1
    set point = $&point
  end
  let compliance = abs($current_2 / $current_0 - 1) * 100
  echo "$range compliance $&compliance %"
  if compliance > $compliance_worst
    set compliance_worst = $&compliance
  end
  set middle_$range = $current_1
end

* compare the ranges at RAMP 1.3 V, scaled by their bias currents
let match_fast_pct = abs($middle_10u / (100 * $middle_100n) - 1) * 100
let match_slow_pct = abs(100 * $middle_1n / $middle_100n - 1) * 100
let compliance_pct = $compliance_worst
print match_fast_pct match_slow_pct compliance_pct
.endc
.end
