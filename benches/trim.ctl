* Middle-range trim by a two-point fit

.control
set vhalf = $&vhalf
set fit_low = 165
set fit_high = 205
alterparam ibias_value = 100n
alterparam idac_code = 127

* measure code 127 at two capacitor codes
alterparam cdac_code = $fit_low
reset
tran 0.1n 2.2u 0 2n
meas tran w_fit_low trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
set w_fit_low = $&w_fit_low
alterparam cdac_code = $fit_high
reset
tran 0.1n 2.2u 0 2n
meas tran w_fit_high trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
set w_fit_high = $&w_fit_high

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
let untrimmed_error_signed_pct = ($w_fit_high / 1u - 1) * 100
let untrimmed_error_pct = abs(untrimmed_error_signed_pct)
print untrimmed_error_signed_pct untrimmed_error_pct predicted

* keep the best of the predicted code and its neighbours
set trim_code = $predicted
set trim_error = 1
foreach delta -1 0 1
  let candidate = $predicted + $delta
  set candidate = $&candidate
  alterparam cdac_code = $candidate
  reset
  tran 0.1n 2.2u 0 2n
  meas tran w_candidate trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
  let candidate_error = abs(w_candidate / 1u - 1)
  if candidate_error < $trim_error
    set trim_error = $&candidate_error
    set trim_code = $candidate
    set trim_width = $&w_candidate
  end
end
let trimmed_code = $trim_code
let trimmed_width_us = $trim_width * 1e6
print trimmed_code trimmed_width_us
alterparam cdac_code = $trim_code
.endc
