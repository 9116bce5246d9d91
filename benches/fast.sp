* Fast range code 127 after the middle-range trim
.include pulse_fixture.spice
.include trim_fit.ctl

.control
alterparam ibias_value = 10u
alterparam idac_code = 127
alterparam ttrig = 20n
reset

* tail boost of the comparator at the operating point
op
let boost_ua = abs(@n.xdut.xcomp.xmb1.nsg13_hv_pmos[ids]) * 1e6
print boost_ua

let cap = 0.1n * cap_scale
set cap = $&cap
tran 0.01n 40n 0 $cap
let steps = length(time)
echo "fast pulse in $&steps steps"
wrdata fast_site.txt v(trig) v(xdut.ramp) v(site3)
set vsupply = $&vsupply
let v10 = 0.1 * $vsupply
let v90 = 0.9 * $vsupply
set v10 = $&v10
set v90 = $&v90

* trigger to end at the farthest site
meas tran t_trig when v(trig)=$vhalf rise=1
meas tran t_setb when v(xdut.setb)=$vhalf fall=1
meas tran t_pre when v(xdut.pre_cdac)=$vhalf fall=1
meas tran t_reset when v(xdut.reset)=$vhalf rise=1
meas tran t_run when v(xdut.run)=$vhalf fall=1
meas tran t_site_start when v(site3)=$vhalf rise=1
meas tran t_site_end when v(site3)=$vhalf fall=1
let trigger_to_end_ns = (t_site_end - t_trig) * 1e9
let segment_trigger_to_setb_ns = (t_setb - t_trig) * 1e9
let segment_setb_to_precharge_open_ns = (t_pre - t_setb) * 1e9
let segment_ramp_and_comparator_ns = (t_reset - t_pre) * 1e9
let segment_reset_to_run_ns = (t_run - t_reset) * 1e9
let segment_run_to_site_ns = (t_site_end - t_run) * 1e9
let width_ns = (t_site_end - t_site_start) * 1e9
print segment_trigger_to_setb_ns segment_setb_to_precharge_open_ns segment_ramp_and_comparator_ns
print segment_reset_to_run_ns segment_run_to_site_ns trigger_to_end_ns width_ns

* level and edges at the farthest site
meas tran site_peak max v(site3) from=20n to=40n
let site_peak_pct = site_peak / $vsupply * 100
meas tran edge_rise trig v(site3) val=$v10 rise=1 targ v(site3) val=$v90 rise=1
meas tran edge_fall trig v(site3) val=$v90 fall=1 targ v(site3) val=$v10 fall=1
let rise_ns = edge_rise * 1e9
let fall_ns = edge_fall * 1e9
print site_peak_pct rise_ns fall_ns
.endc
.end
