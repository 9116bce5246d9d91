* Whole generator at middle and fast code 127 and the capacitor code that the model picks
.include header.spice
.include cells.spice
.include pulse_fixture.spice
.include model_code.ctl

.control
set noinit
let half = vhalf
let cap = 10n * cap_scale
alterparam ibias_value = 100n
alterparam idac_code = 127
alterparam cdac_code = $model_code
reset
tran 0.1n 1.5u 0 $&cap
meas tran transistor_width trig v(site3) val=$&half rise=1 targ v(site3) val=$&half fall=1
let steps = length(time)
echo "cdac $model_code: width in $&steps steps"
print transistor_width

* fast range code 127 at the same capacitor code
* The step cap is twice the fast bench's, which moved this width by 0.003 % at tt.
let cap = 0.02n * cap_scale
alterparam ibias_value = 10u
alterparam ttrig = 20n
reset
tran 0.02n 34n 0 $&cap
meas tran fast_transistor_width trig v(site3) val=$&half rise=1 targ v(site3) val=$&half fall=1
let steps = length(time)
echo "cdac $model_code: fast width in $&steps steps"
print fast_transistor_width
.endc
.end
