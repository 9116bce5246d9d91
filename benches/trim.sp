* Trimmed width error, middle range
.include pulse_fixture.spice
.include trim.ctl

* codes 31 and 63 beside 32 and 64, for the carry steps; run with all_codes=1
.param all_codes=0
.csparam all_codes_flag={all_codes}

.control
* code 127 at the trimmed capacitor code was measured by the trim
let error_127_pct = ($trim_width / 1u - 1) * 100
echo "code 127 width_us = $&trimmed_width_us error_code_pct = $&error_127_pct"
set error_max = 0
let error_abs = abs(error_127_pct)
set error_max = $&error_abs

* measure the other current codes at the trimmed capacitor code
* Sign-off measures the binary codes alone, to keep its 24 runs within the CPU budget.
if all_codes_flag > 0
  set codes = ( 16 31 32 63 64 )
else
  set codes = ( 16 32 64 )
end
foreach code $codes
  let nominal = 1u * 127 / $code
  let stop = 0.1u + 1.15 * nominal
  let step = 10n * cap_scale * 127 / $code
  set stop = $&stop
  set step = $&step
  alterparam idac_code = $code
  reset
  tran 0.1n $stop 0 $step
  meas tran w_code trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
  let error_code_pct = (w_code * $code / 127 / 1u - 1) * 100
  let steps = length(time)
  let width_us = w_code * 1e6
  echo "code $code width_us = $&width_us error_code_pct = $&error_code_pct steps = $&steps"
  let error_abs = abs(error_code_pct)
  if error_abs > $error_max
    set error_max = $&error_abs
  end
end
let error_pct = $error_max
print error_pct
.endc
.end
