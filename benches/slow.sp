* Slow range, code 1 against code 127
.include pulse_fixture.spice
.include trim.ctl

* ramp leakage: current DAC at code 0 and capacitor DAC with precharge open, RAMP held
vhold ramp_hold 0 1.0
vleak_start vstart_leak 0 0.8
ileak_bias ibias_leak 0 1n
cleak_bias ibias_leak 0 2p
xleak_idac ramp_hold vstart_leak ibias_leak pbias_leak 0 0 0 0 0 0 0 vdd 0 idac
xleak_cdac ramp_hold vstart_leak 0 0 0 0 0 0 0 0 0 0 cdac

.control
* hold RAMP at two levels for the leakage
alterparam ibias_value = 1n
alterparam idac_code = 127
reset
op
let leak_low = i(vhold)
alter vhold dc = 1.8
op
let leak_high = i(vhold)
let ramp_leakage_pa = abs(leak_low) * 1e12
if abs(leak_high) > abs(leak_low)
  let ramp_leakage_pa = abs(leak_high) * 1e12
end
print ramp_leakage_pa
alter vhold dc = 1.0

* code 127, about 100 us
set vhalf = $&vhalf
alterparam ttrig = 20u
reset
tran 1n 180u 0 0.2u
meas tran w127 trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
set w127 = $&w127

* code 1, about 12.7 ms
alterparam idac_code = 1
reset
tran 1n 18m 0 25u
meas tran w1 trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
let slow_width127_us = $w127 * 1e6
let slow_width1_ms = w1 * 1e3
let ratio_error_signed_pct = (w1 / (127 * $w127) - 1) * 100
let ratio_error_pct = abs(ratio_error_signed_pct)
print slow_width127_us slow_width1_ms ratio_error_signed_pct ratio_error_pct
.endc
.end
