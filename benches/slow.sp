* Slow range, code 1 against code 127
.include pulse_fixture.spice
.include trim_fit.ctl

.control
set vsupply = $&vsupply
alterparam ibias_value = 1n
alterparam idac_code = 127

* tighten the tolerances for the slow pulses
* At 0.2 % of the ramp per step the comparator is crossed quasi-statically, and with the
* default charge and current tolerances the step stays at its cap into the regenerative
* flip, where Newton fails and every cut fails again. These tolerances let the step
* follow the few fC on the comparator's inner nodes before the flip. A reset restores the
* options of the netlist, so they are set again after each one. With abstol 1e-15 the
* operating point at ff_cold fails on branches that carry no current, and 1e-14 moves
* the code 1 width by 0.04 %.
* ngspice puts gmin across every diode junction, and each current DAC well has four,
* so at the default 1e-12 S a well carries 4 gmin x VX (8 to 12 pA) whatever its
* size, against about 0.2 pA of junction leakage a unit. The reference's well then
* lifts every unit while a bit loses one well's share, which moved the code 1 ratio
* by 0.7 %, so gmin is 1e-15.
let cap127 = 0.2u * cap_scale
let cap1 = 25u * cap_scale
set cap127 = $&cap127
set cap1 = $&cap1

* code 127, about 100 us, with the current DAC wells
alterparam wells = 1
alterparam ttrig = 20u
reset
option chgtol=1e-16 abstol=1e-14 gmin=1e-15
tran 1n 180u 0 $cap127
meas tran w127 trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
let slow_steps127 = length(time)
print slow_steps127
set w127 = $&w127

* code 1, about 12.7 ms
alterparam idac_code = 1
reset
option chgtol=1e-16 abstol=1e-14 gmin=1e-15
tran 1n 18m 0 $cap1
meas tran w1 trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
let slow_steps1 = length(time)
print slow_steps1
let slow_width127_us = $w127 * 1e6
let slow_width1_ms = w1 * 1e3
let ratio_error_signed_pct = (w1 / (127 * $w127) - 1) * 100
let ratio_error_pct = abs(ratio_error_signed_pct)
print slow_width127_us slow_width1_ms ratio_error_signed_pct ratio_error_pct
.endc
.end
