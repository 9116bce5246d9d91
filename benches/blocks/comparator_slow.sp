* comparator slow range at 70 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../build/bias_gen.spice
.include ../../build/comparator.spice

.param vdd=3.3
.temp 70
.option method=gear reltol=1e-4

* output load: one hv gate input
.subckt gate_load in vdd vss
xmp out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xmn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends

* comparator with its own bias, unit source model on PBIAS and bench sources
.subckt test_channel ramp_src stop_src out vdd vss ibias=1n
rramp ramp_src ramp 50
rstop stop_src stop 50
* wiring estimate on each input
cramp ramp vss 20f
cstop stop vss 20f
xbias nbias vdd vss bias_gen
xunit pbias pbias vdd vdd sg13_hv_pmos w=10u l=3u ng=1
iunit pbias vss {ibias}
xcomp ramp stop out nbias pbias vdd vss comparator
xload out vdd vss gate_load
.ends

vdd vdd 0 {vdd}
vstop stop_src 0 1.8

* slow range code 127, 10 mV/us, then precharge back to VSTART
vcode127 ramp_127 0 pwl(0 0.8 20u 0.8 30u 1.75 40u 1.85 100u 1.85 100.05u 0.8)
xcode127 ramp_127 stop_src out_127 vdd 0 test_channel

* slow range code 1, 79 uV/us
vcode1 ramp_1 0 pwl(0 0.8 20u 0.8 30u 1.77 789.5u 1.83 800u 1.83 800.05u 0.8)
xcode1 ramp_1 stop_src out_1 vdd 0 test_channel

* input leakage at three fixed levels
vleak ramp_leak 0 pwl(0 0.8 200u 0.8 210u 1.8 400u 1.8 410u 1.95)
xleak ramp_leak stop_src out_leak vdd 0 test_channel

.tran 100n 820u 0 0.1u

.control
save v(vdd) v(xcode127.ramp) v(out_127) v(xcode1.ramp) v(out_1) i(vleak)
run
let half = 0.5 * v(vdd)[0]
* count output edges on each ramp, a clean trip and its reset give two
let edges_127 = 0
let edges_1 = 0
let k = 1
repeat 20
  let t_edge = -1
  meas tran t_edge when v(out_127)=$&half cross=$&k
  if t_edge > 0
    let edges_127 = k
  end
  let t_edge = -1
  meas tran t_edge when v(out_1)=$&half cross=$&k
  if t_edge > 0
    let edges_1 = k
  end
  let k = k + 1
end

* trip level on each ramp
meas tran t_127 when v(out_127)=$&half rise=1
meas tran t_1 when v(out_1)=$&half rise=1
meas tran trip_127 find v(xcode127.ramp) at=$&t_127
meas tran trip_1 find v(xcode1.ramp) at=$&t_1

* input current at rest (positive into the source is leakage out of the input)
meas tran leak_08 avg i(vleak) from=150u to=200u
meas tran leak_18 avg i(vleak) from=350u to=400u
meas tran leak_195 avg i(vleak) from=750u to=800u

print edges_127 edges_1 trip_127 trip_1 leak_08 leak_18 leak_195
.endc
.end
