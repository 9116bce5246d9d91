cdac ramp-node capacitance at every code

* supplies and references
vss vss 0 0
vstart vstart 0 0.8

* ramp held at mid-range, with a small-signal test voltage
vramp ramp 0 dc 1.3 ac 1

* precharge gate held low from the latch output
vpre pre_src 0 0
rpre pre_src pre 1k

* code bits from VDD-level drivers, set per code
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 0
vb5 b5_src 0 0
vb6 b6_src 0 0
vb7 b7_src 0 0
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
rb6 b6_src b6 1k
rb7 b7_src b7 1k

xdut ramp vstart pre b0 b1 b2 b3 b4 b5 b6 b7 vss cdac

* drive the code gates at the corner's supply
.csparam vdd_level={vdd}

.control
set noinit
echo "code gates driven at $&vdd_level V"
let test_hz = 1e6
let codes = 256
let cap = vector(256) * 0
let failed = 0
let code = 0
while code < codes

  * drive the bits of this code
  let k = 0
  while k < 8
    let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let level = bit * vdd_level
    alter vb$&k dc = $&level
    let k = k + 1
  end

  * capacitance from the current of the test source
  destroy all
  ac lin 1 $&test_hz $&test_hz
  let c_now = -imag(i(vramp)) / (2 * pi * test_hz)
  let cap[code] = c_now
  if c_now <= 0
    let failed = 1
  end
  let code = code + 1
end

* every capacitance must come from a solved point
let c_zero = cap[0]
let c_full = cap[255]
if c_full <= c_zero
  let failed = 1
end

if failed = 0
  let lsb = (c_full - c_zero) / 255
  let worst = 0
  let worst_code = 0
  let code = 0
  while code < 255
    let dnl = (cap[code + 1] - cap[code]) / lsb - 1
    if abs(dnl) > abs(worst)
      let worst = dnl
      let worst_code = code
    end
    let code = code + 1
  end
  let unit_ff = lsb * 1e15
  let total_pf = c_full * 1e12
  let fixed_ff = c_zero * 1e15
  let dnl_lsb = abs(worst)
  let dnl_signed_lsb = worst
  let worst_step_from = worst_code
  echo "unit_ff = $&unit_ff"
  echo "total_pf = $&total_pf"
  echo "fixed_ff = $&fixed_ff"
  echo "worst_step_from = $&worst_step_from"
  echo "dnl_signed_lsb = $&dnl_signed_lsb"
  echo "dnl_lsb = $&dnl_lsb"
else
  echo "capacitance measurement failed: a code gave no positive capacitance"
end
.endc
.end
