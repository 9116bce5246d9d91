* cdac capacitance and series resistance at code 0 and each bit alone
.include header.spice
.include cells.spice

* supplies and references
vstart vstart 0 0.8

* RAMP held at mid-swing, with a small-signal test voltage
vramp ramp 0 dc 1.3 ac 1

* precharge gate held low by the latch output
vpre pre_src 0 0
rpre pre_src pre 1k

* code bits from VDD-level drivers through 1 kohm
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

xdut ramp vstart pre b0 b1 b2 b3 b4 b5 b6 b7 0 cdac

.csparam vdd_level={vdd}

.control
set noinit
let test_hz = 1e6

* capacitance and series resistance from the test source current at code 0
ac lin 1 $&test_hz $&test_hz
let c_zero = -imag(i(vramp)) / (2 * pi * test_hz)
let r_zero = real(-1 / i(vramp))
print c_zero r_zero
destroy all

* then each bit alone
let k = 0
while k < 8
  alter vb$&k dc = $&vdd_level
  ac lin 1 $&test_hz $&test_hz
  let c_bit = -imag(i(vramp)) / (2 * pi * test_hz)
  let r_bit = real(-1 / i(vramp))
  echo "bit $&k capacitance $&c_bit resistance $&r_bit"
  alter vb$&k dc = 0
  destroy all
  let k = k + 1
end

* precharge switch resistance, RAMP 0.1 V above VSTART with the switch closed
alter vpre dc = $&vdd_level
alter vramp dc = 0.9
op
let r_precharge = 0.1 / abs(i(vramp))
print r_precharge
.endc
.end
