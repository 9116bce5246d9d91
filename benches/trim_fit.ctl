* Middle-range capacitor code from a two-point fit

.control
set vhalf = $&vhalf
let cap = 10n * cap_scale
set cap = $&cap
set fit_low = 165
set fit_high = 205
alterparam ibias_value = 100n
alterparam idac_code = 127

* measure code 127 at two capacitor codes
alterparam cdac_code = $fit_low
reset
tran 0.1n 1.5u 0 $cap
meas tran w_fit_low trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
set w_fit_low = $&w_fit_low
let steps = length(time)
echo "fit at cdac $fit_low: width $&w_fit_low s in $&steps steps"
alterparam cdac_code = $fit_high
reset
tran 0.1n 1.5u 0 $cap
meas tran w_fit_high trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
set w_fit_high = $&w_fit_high
let steps = length(time)
echo "fit at cdac $fit_high: width $&w_fit_high s in $&steps steps"

* fit width = a x code + b and predict the code for 1 us
let slope = ($w_fit_high - $w_fit_low) / ($fit_high - $fit_low)
let offset = $w_fit_low - slope * $fit_low
let predicted = floor((1u - offset) / slope + 0.5)
if predicted > 254
  let predicted = 254
end
if predicted < 1
  let predicted = 1
end
set predicted = $&predicted
set fit_slope = $&slope
let untrimmed_error_signed_pct = ($w_fit_high / 1u - 1) * 100
let untrimmed_error_pct = abs(untrimmed_error_signed_pct)
print untrimmed_error_signed_pct untrimmed_error_pct predicted
alterparam cdac_code = $predicted
.endc
