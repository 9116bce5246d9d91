Current DAC array RAMP current at every code
.include $ROOT/build/idac_bias.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vstart vstart 0 0.8

* unit bias sunk from the reference, middle range
ibias pbias 0 100n

* RAMP held at mid-ramp, so its branch current is the DAC output
vramp ramp 0 1.3

* code inputs from VDD-level drivers, set per code
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 0
vd6 d6_src 0 0
rd0 d0_src d0 2k
rd1 d1_src d1 2k
rd2 d2_src d2 2k
rd3 d3_src d3 2k
rd4 d4_src d4 2k
rd5 d5_src d5 2k
rd6 d6_src d6 2k

* cascode and off levels, gate drivers
xbias pbias vstart vcasc voff d0 d1 d2 d3 d4 d5 d6 gr0 gr1 gr2 gr3 gr4 gr5 gr6
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 vdd vss n1 t2 vf xo idac_bias

xdut ramp vstart pbias vcasc voff gr0 gr1 gr2 gr3 gr4 gr5 gr6
+ gs0 gs1 gs2 gs3 gs4 gs5 gs6 vdd vss xref x0 x1 x2 x3 x4 x5 x6 idac_array

* A step of 0.01 LSB is 1 nA at the middle range, below the default current
* tolerance of 1e-3 of the 12.7 uA output, so the tolerances are tightened.
.option reltol=1e-6 abstol=1e-14 gmin=1e-15

* start near the middle-range levels
* From the default start Newton overshoots PBIAS to a NaN, and gmin stepping then
* takes about 600 iterations for each code. From here each code takes about 45.
.nodeset v(pbias)={vdd-0.6} v(vcasc)={vdd-1.2} v(voff)={vdd-0.01}

.csparam vdd_level={vdd}

.control
set noinit

* A failed point must fail rather than settle for a short transient, so the
* transient fallback is switched off. The first three fields keep the defaults.
optran 1 1 1 0 10u 0

echo "code inputs driven at $&vdd_level V"

* Codes solved at the middle range: code 0, each bit alone, then four full
* codes that check that the bits add. Every other code's current is the sum of
* its bits' steps, because each bit steers its own source current and the bits
* share only the gate line, which carries no DC current. The last two points
* are code 127 at the fast and slow ranges.
compose solved values 0 1 2 4 8 16 32 64 63 127 85 42 127 127
let points = length(solved)
let checks = 4
let measured = vector(14) * 0
let current = vector(128) * 0
let codes = 128
let reading = 0
let failed = 0
set previous = "$curplot"

* Every loop variable is made here in the constant plot, because one first made
* in an operating point's plot is lost when that plot is destroyed.
let point = 0
let code = 0
let k = 0
let bit = 0
let level = 0
let finite = 0
let sum = 0
let mismatch = 0

while point < points
  let code = solved[point]
  let k = 0
  while k < 7
    let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let level = bit * vdd_level
    alter vd$&k dc = $&level
    let k = k + 1
  end
  if point = points - 2
    alter ibias dc = 10u
  end
  if point = points - 1
    alter ibias dc = 1n
  end

  * solve, with a reading that fails every check unless the point gives one
  let reading = 1e3
  op
  strcmp unchanged "$curplot" "$previous"
  if $unchanged = 0
    let failed = 1
  else
    let reading = vramp#branch
  end

  * finite, and into RAMP at every code above 0
  let finite = 0
  if abs(reading) < 1
    let finite = 1
  end
  if finite = 0
    let failed = 1
  end
  if code > 0
    if reading <= 0
      let failed = 1
    end
  end
  if failed = 1
    echo "operating point $&point at code $&code failed or gave no RAMP current"
    break
  end
  let measured[point] = reading
  if point > 0
    destroy $previous
  end
  set previous = "$curplot"
  let point = point + 1
end

* every code from code 0 and the bits' steps
let i_zero = measured[0]
if failed = 0
  let code = 0
  while code < codes
    let sum = i_zero
    let k = 0
    while k < 7
      let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
      let sum = sum + bit * (measured[k + 1] - i_zero)
      let k = k + 1
    end
    let current[code] = sum
    let code = code + 1
  end
end

* end-point line of the middle range
let i_full = current[127]
let full_fast = measured[points - 2]
let full_slow = measured[points - 1]
let lsb = (i_full - i_zero) / 127
if failed = 0
  if lsb < 0.5 * 100e-9 or lsb > 2 * 100e-9
    echo "step of $&lsb A is not near the 100 nA unit bias"
    let failed = 1
  end
  if full_fast < 127 * 0.5 * 10e-6 or full_fast > 127 * 2 * 10e-6
    echo "fast range current $&full_fast A at code 127 is not near 127 units"
    let failed = 1
  end
  if full_slow < 127 * 0.5 * 1e-9 or full_slow > 127 * 2 * 1e-9
    echo "slow range current $&full_slow A at code 127 is not near 127 units"
    let failed = 1
  end
end

* full codes solved against the sum of their bits, within 0.005 LSB
if failed = 0
  let point = 8
  while point < 8 + checks
    let code = solved[point]
    let mismatch = (measured[point] - current[code]) / lsb
    echo "code $&code solved against its bits: $&mismatch LSB"
    if abs(mismatch) > 0.005
      echo "code $&code does not equal the sum of its bits"
      let failed = 1
    end
    let point = point + 1
  end
end

if failed = 0
  * worst INL against the line and worst step
  let inl_worst = 0
  let inl_code = 0
  let dnl_worst = 0
  let dnl_code = 0
  let code = 0
  while code < codes
    let inl = (current[code] - i_zero) / lsb - code
    if abs(inl) > abs(inl_worst)
      let inl_worst = inl
      let inl_code = code
    end
    if code < 127
      let dnl = (current[code + 1] - current[code]) / lsb - 1
      if abs(dnl) > abs(dnl_worst)
        let dnl_worst = dnl
        let dnl_code = code
      end
    end
    let code = code + 1
  end
  let inl_lsb = abs(inl_worst)
  let inl_signed_lsb = inl_worst
  let inl_worst_code = inl_code
  let dnl_lsb = abs(dnl_worst)
  let dnl_signed_lsb = dnl_worst
  let dnl_worst_step_from = dnl_code
  let current0_middle_na = i_zero * 1e9
  let current127_middle_na = i_full * 1e9
  let current127_fast_ua = full_fast * 1e6
  let current127_slow_pa = full_slow * 1e12
  echo "current0_middle_na = $&current0_middle_na"
  echo "current127_middle_na = $&current127_middle_na"
  echo "current127_fast_ua = $&current127_fast_ua"
  echo "current127_slow_pa = $&current127_slow_pa"
  echo "inl_worst_code = $&inl_worst_code"
  echo "inl_signed_lsb = $&inl_signed_lsb"
  echo "dnl_worst_step_from = $&dnl_worst_step_from"
  echo "dnl_signed_lsb = $&dnl_signed_lsb"
  echo "dnl_lsb = $&dnl_lsb"
  echo "inl_lsb = $&inl_lsb"
else
  echo "current measurement failed: no figure printed"
end
.endc
.end
