* Whole generator at cdac code 0: fixed RAMP capacitance, ramp start and fixed delays
.include header.spice
.include cells.spice
.include pulse_fixture.spice
.csparam vhalf_low='vddl/2'

.control
set noinit
let half = vhalf
let half_low = vhalf_low
alterparam ibias_value = 100n
alterparam idac_code = 127
alterparam cdac_code = 0
reset
tran 0.1n 0.3u 0 1n

* edges from the trigger on
meas tran t_trig when v(trig)=$&half rise=1
meas tran t_site_rise when v(site3)=$&half rise=1
meas tran t_site_fall when v(site3)=$&half fall=1
meas tran t_pre when v(xdut.pre_cdac)=$&half fall=1
meas tran t_reset when v(xdut.reset)=$&half rise=1
meas tran t_lv_rise when v(pulse_lv)=$&half_low rise=1
meas tran t_lv_fall when v(pulse_lv)=$&half_low fall=1

* ramp crossings for the slope and the start level
meas tran t_ramp_low when v(xdut.ramp)=1.0 rise=1
meas tran t_ramp_high when v(xdut.ramp)=1.5 rise=1
let steps = length(time)
echo "code zero transient in $&steps steps"
print t_trig t_site_rise t_site_fall t_pre t_reset t_lv_rise t_lv_fall t_ramp_low t_ramp_high
.endc
.end
