* Trimmed width error, middle range
.include pulse_fixture.spice
.include trim.ctl

.control
* measure the current codes at the trimmed capacitor code
set error_max = 0
foreach code 16 31 32 63 64 127
  let nominal = 1u * 127 / $code
  let stop = 0.5u + 1.4 * nominal
  let step = 2n
  set stop = $&stop
  set step = $&step
  alterparam idac_code = $code
  reset
  tran 0.1n $stop 0 $step
  meas tran w_code trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
  let error_code_pct = (w_code * $code / 127 / 1u - 1) * 100
  echo "code $code width_us = $&w_code error_code_pct = $&error_code_pct"
  let error_abs = abs(error_code_pct)
  if error_abs > $error_max
    set error_max = $&error_abs
  end
end
let error_pct = $error_max
print error_pct
.endc
.end
