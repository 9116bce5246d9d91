cdac precharge settling after a fast-range pulse
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../build/cdac.spice

* supplies and references
vdd vdd 0 {vdd}
vstart vstart 0 0.8

* precharge gate, open from 20 ns to 32 ns
vpre pre_src 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 32n 0 32.3n {vdd})
rpre pre_src pre 1k

* code 205, near the typical trimmed code
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 {vdd}
vb7 b7 0 {vdd}

* fast range, code 127 of the current DAC
iramp 0 ramp 1.27m

* estimate of the rest of the fixed RAMP capacitance (current DAC drains, comparator input, wiring)
cfixed ramp 0 0.5p

xdut ramp vstart pre b0 b1 b2 b3 b4 b5 b6 b7 0 cdac

.option method=gear reltol=1e-4
.save v(ramp) v(pre)
.tran 10p 120n 0 0.1n

.control
set noinit
run
meas tran v_idle find v(ramp) at=19n
meas tran v_peak max v(ramp) from=20n to=40n
meas tran t_close when v(pre)=1.5 rise=1 td=25n
meas tran v_final find v(ramp) at=120n
meas tran t_settle when v(ramp)='v_final+1m' fall=last
let r_precharge = (v_idle - 0.8) / 1.27m
let settle_time = t_settle - t_close
echo "idle level $&v_idle V, precharge resistance $&r_precharge ohm"
echo "peak $&v_peak V, settles within 1 mV in $&settle_time s"

* figures in their units
let precharge_ohm = r_precharge
let settle_ns = settle_time * 1e9
print precharge_ohm settle_ns
.endc
.end
