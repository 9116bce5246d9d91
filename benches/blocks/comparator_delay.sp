* comparator delay and hysteresis
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../build/bias_gen.spice
.include ../../build/comparator.spice

.param vdd=3.3
.option method=gear reltol=1e-4

* output load: one hv gate input
.subckt gate_load in vdd vss
xmp out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends

* comparator with its own bias, unit source model on PBIAS and bench sources
.subckt test_channel ramp_src stop_src out vdd vss ibias=100n
rramp ramp_src ramp 50
rstop stop_src stop 50
* wiring estimate on each input
cramp ramp vss 20f
cstop stop vss 20f
vsupply_bias vdd vdd_bias 0
vsupply_comp vdd vdd_comp 0
xbias nbias vdd_bias vss bias_gen
xunit pbias pbias vdd vdd sg13_hv_pmos w=10u l=3u ng=1
iunit pbias vss {ibias}
xcomp ramp stop out nbias pbias vdd_comp vss comparator
xload out vdd vss gate_load
.ends

vdd vdd 0 {vdd}
vstop stop_src 0 1.8

* fast range, 100 mV/ns
vfast ramp_fast 0 pwl(0 0.8 1u 0.8 1.0115u 1.95 1.05u 1.95 1.06u 0.8)
xfast ramp_fast stop_src out_fast vdd 0 test_channel ibias=10u

* middle range, 1 V/us
vmid ramp_mid 0 pwl(0 0.8 1u 0.8 2.15u 1.95 2.3u 1.95 2.32u 0.8)
xmid ramp_mid stop_src out_mid vdd 0 test_channel ibias=100n

* middle range code 16, 0.126 V/us
vlow ramp_low 0 pwl(0 0.8 1u 0.8 10.127u 1.95 10.3u 1.95 10.32u 0.8)
xlow ramp_low stop_src out_low vdd 0 test_channel ibias=100n

* triangle for both trip points, 20 mV/us
vtri ramp_tri 0 pwl(0 1.7 1u 1.7 11u 1.9 21u 1.7)
xtri ramp_tri stop_src out_tri vdd 0 test_channel ibias=100n
xtrf ramp_tri stop_src out_trf vdd 0 test_channel ibias=10u

.tran 1n 22u 0 10n

.control
save v(vdd) v(xfast.ramp) v(out_fast) v(xmid.ramp) v(out_mid) v(xlow.ramp) v(out_low) v(xtri.ramp) v(out_tri) v(xtrf.ramp) v(out_trf) i(v.xmid.vsupply_comp) i(v.xmid.vsupply_bias) i(v.xfast.vsupply_comp)
run

* idle supply currents before the ramps start
meas tran idle_comp_mid avg i(v.xmid.vsupply_comp) from=0.8u to=0.95u
meas tran idle_bias avg i(v.xmid.vsupply_bias) from=0.8u to=0.95u
meas tran idle_comp_fast avg i(v.xfast.vsupply_comp) from=0.8u to=0.95u

* delays from RAMP crossing VSTOP
let half = 0.5 * v(vdd)[0]
meas tran delay_fast trig v(xfast.ramp) val=1.8 rise=1 targ v(out_fast) val=$&half rise=1
meas tran delay_mid trig v(xmid.ramp) val=1.8 rise=1 targ v(out_mid) val=$&half rise=1
meas tran delay_low trig v(xlow.ramp) val=1.8 rise=1 targ v(out_low) val=$&half rise=1

* trip points on the triangle
meas tran t_up when v(out_tri)=$&half rise=1
meas tran t_down when v(out_tri)=$&half fall=1
meas tran trip_up find v(xtri.ramp) at=$&t_up
meas tran trip_down find v(xtri.ramp) at=$&t_down
let hysteresis_mv = 1000 * (trip_up - trip_down)

* trip points with the fast range tail
meas tran tf_up when v(out_trf)=$&half rise=1
meas tran tf_down when v(out_trf)=$&half fall=1
meas tran trip_up_fast find v(xtrf.ramp) at=$&tf_up
meas tran trip_down_fast find v(xtrf.ramp) at=$&tf_down
let hysteresis_fast_mv = 1000 * (trip_up_fast - trip_down_fast)

* excess delay beyond the upper trip point
* Subtract the trip offset over each slope first, because a fixed trip offset acts like a shift of VSTOP and the trim removes it.
let excess_mid = delay_mid - (trip_up - 1.8) / 1e6
let excess_low = delay_low - (trip_up - 1.8) / 0.126e6
let slope_error_ns = 1e9 * (excess_low - excess_mid)
let delay_fast_ns = 1e9 * delay_fast
let delay_mid_ns = 1e9 * delay_mid
let delay_low_ns = 1e9 * delay_low
let idle_comparator_ua = 1e6 * idle_comp_mid
let idle_bias_ua = 1e6 * idle_bias

print idle_comparator_ua idle_bias_ua
print delay_fast_ns delay_mid_ns delay_low_ns slope_error_ns
print trip_up trip_down hysteresis_mv trip_up_fast trip_down_fast hysteresis_fast_mv
.endc
.end
