cdac capacitance from the ramp slope
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 temp_c=27
.temp {temp_c}
.include ../../build/cdac.spice

* supplies and references
vdd vdd 0 {vdd}
vstart vstart 0 0.8

* precharge gate from the latch, low from 20 ns
vpre pre_src 0 pwl(0 {vdd} 20n {vdd} 20.3n 0)
rpre pre_src pre 1k

* code bits, set per run
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0

* ramp current, 10 uA
iramp 0 ramp 10u

xdut ramp vstart pre b0 b1 b2 b3 b4 b5 b6 b7 0 cdac

.option method=gear reltol=1e-4
.save v(ramp)
.csparam vdd_value={vdd}

.control
set noinit
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 127
let codes[3] = 128
let codes[4] = 255
let cap = vector(5)
let i = 0
while i < 5
  * drive the bits of this code
  let code = codes[i]
  let k = 0
  while k < 8
    let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let level = bit * vdd_value
    if k = 0
      alter vb0 dc = level
    end
    if k = 1
      alter vb1 dc = level
    end
    if k = 2
      alter vb2 dc = level
    end
    if k = 3
      alter vb3 dc = level
    end
    if k = 4
      alter vb4 dc = level
    end
    if k = 5
      alter vb5 dc = level
    end
    if k = 6
      alter vb6 dc = level
    end
    if k = 7
      alter vb7 dc = level
    end
    let k = k + 1
  end

  * ramp 10 uA from 0.9 V to 1.7 V
  tran 1n 3u 0 2n
  meas tran t_low when v(ramp)=0.9 rise=1
  meas tran t_high when v(ramp)=1.7 rise=1
  let cap[i] = 10e-6 * (t_high - t_low) / 0.8
  let c_now = cap[i]
  echo "code $&code capacitance $&c_now F"
  destroy all
  let i = i + 1
end

* report the steps
echo "step 0 to 1 (F):" 
print cap[1] - cap[0]
echo "step 127 to 128 (F):"
print cap[3] - cap[2]
echo "unit from code 255 (F):"
print (cap[4] - cap[0]) / 255
echo "DNL at 127 to 128 (LSB):"
print (cap[3] - cap[2]) / ((cap[4] - cap[0]) / 255) - 1
.endc
.end
