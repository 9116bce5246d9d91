* comparator input noise at the upper trip point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../build/bias_gen.spice
.include ../../build/comparator.spice

.param vdd=3.3 ibias_value=100n
.temp 27
.option method=gear reltol=1e-4

* output load: one hv gate input
.subckt gate_load in vdd vss
xmp out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends

* supplies and inputs
* RAMP and VSTOP come straight from sources, because a series resistor would add
* its own noise, which the ramp capacitor does not have.
vdd vdd 0 {vdd}
vsupply_comp vdd vdd_comp 0
vstop stop 0 1.8
vramp ramp 0 1.75 ac 1
cramp ramp 0 20f
cstop stop 0 20f

* comparator with its own bias and the unit source model on PBIAS
xbias nbias vdd 0 bias_gen
xunit pbias pbias vdd vdd sg13_hv_pmos w=10u l=3u ng=1
iunit pbias 0 {ibias_value}
xcomp ramp stop out nbias pbias vdd_comp 0 comparator
xload out vdd 0 gate_load

* Both states are stable between the trip points, so the operating point is
* started in the low state (OUT low, X above Y) that the rising ramp sees.
.nodeset v(xcomp.x)=3.2 v(xcomp.y)=2.0 v(out)=0

.control
unset sqrnoise

* The bias sits 1 mV below the upper trip point, where the gain is high but the
* low state still solves. Its -3 dB bandwidth there is taken as the band top.
set below_trip = 1m

* Noise is counted from 1 Hz, which makes the result the spread of widths over
* about one second of pulses. A low edge at 1/width would drop the main lobe of
* the ramp's own integration window, which lies below 1/width.
set low_edge = 1
echo "comparator_units voltage V density V/sqrt(Hz) frequency Hz"

foreach range fast middle slow
  strcmp not_fast $range fast
  strcmp not_middle $range middle
  if $not_fast = 0
    alterparam ibias_value = 10u
  else
    if $not_middle = 0
      alterparam ibias_value = 100n
    else
      alterparam ibias_value = 1n
    end
  end
  reset

  * upper trip point from a rising sweep
  alter vramp dc = 1.75
  dc vramp 1.75 1.9 0.1m
  let half = 0.5 * v(vdd)[0]
  let trip_up = 0
  meas dc trip_up when v(out)=$&half rise=1
  if trip_up lt 1.75
    echo "error: no upper trip point in the $range range"
    quit 1
  end
  let bias_point = trip_up - $below_trip
  echo "comparator_trip $range $&trip_up"

  * operating point just below the trip, checked to be in the low state
  alter vramp dc = $&bias_point
  op
  let state_low = (v(out) lt 0.5 * v(vdd)) and (v(xcomp.x) gt v(xcomp.y))
  if state_low = 0
    echo "error: the $range range settled in the high state below the trip"
    quit 1
  end
  let supply_ua = 1e6 * vsupply_comp#branch
  echo "comparator_supply $range $&supply_ua uA"

  * gain to the X - Y difference and its -3 dB bandwidth
  * X - Y is taken as the output, because OUT is still at the rail 1 mV below
  * the trip and its gain there says nothing about the decision.
  ac dec 20 1 10g
  let gain = abs(v(xcomp.x) - v(xcomp.y))
  let gain_low = gain[0]
  let gain_corner = gain_low / sqrt(2)
  let band_top = 0
  meas ac band_top when gain=$&gain_corner fall=1
  if band_top le $low_edge
    echo "error: no -3 dB bandwidth in the $range range"
    quit 1
  end
  echo "comparator_gain $range $&gain_low"
  set band_top = $&band_top
  echo "comparator_band $range $low_edge $band_top"

  * input-referred density over the whole sweep
  noise v(xcomp.x, xcomp.y) vramp dec 20 0.1 10g
  setplot previous
  let point = 0
  let points = length(frequency)
  while point < points
    let f = frequency[point]
    let d = inoise_spectrum[point]
    echo "comparator_density $range $&f $&d"
    let point = point + 1
  end

  * integrated over the band by the simulator
  noise v(xcomp.x, xcomp.y) vramp dec 50 $low_edge $band_top
  let vn_rms = inoise_total
  echo "comparator_rms $range $&vn_rms"
  destroy all
end
.endc
.end
