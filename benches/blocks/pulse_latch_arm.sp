* pulse latch re-arm and code zero
* An edge while set (SETB held low from 240 ns to 260 ns, past the reset at 250 ns) must not set the latch again.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/pulse_latch.spice
.param vdd=3.3

* supplies and stimulus
vdd vdd 0 {vdd}
vsetb setb_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 13n 0 13.2n {vdd} 110n {vdd} 110.2n 0 113n 0 113.2n {vdd}
+ 200n {vdd} 200.2n 0 203n 0 203.2n {vdd} 240n {vdd} 240.2n 0 260n 0 260.2n {vdd}
+ 320n {vdd} 320.2n 0 323n 0 323.2n {vdd})
rsetb setb_src setb 200
vreset reset_src 0 pwl(0 0 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0 250n 0 250.2n {vdd} 255n {vdd} 255.2n 0)
rreset reset_src reset 200
vcode code_src 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
rcode code_src code 1k
x1 setb reset code 0 0 0 0 0 0 run pre vdd 0 pulse_latch
crun run 0 10f
cpre pre 0 100f

.option method=gear reltol=1e-4
.tran 0.05n 400n
.control
run
let half = 0.5 * v(vdd)[0]
meas tran run_rise1 when v(run)=$&half rise=1
meas tran run_fall1 when v(run)=$&half fall=1
meas tran pre_fall1 when v(pre)=$&half fall=1
meas tran run_fall2 when v(run)=$&half fall=2
meas tran arm_back when v(x1.arm)=$&half rise=2
let rearm_ns = (arm_back - run_fall2) * 1e9
print rearm_ns
meas tran run_max_110 max v(run) from=108n to=190n
meas tran run_rise2 when v(run)=$&half rise=2
meas tran run_max_held max v(run) from=256n to=300n
meas tran run_max_code0 max v(run) from=310n to=400n
meas tran setb_to_pre trig v(setb) val=$&half fall=1 targ v(pre) val=$&half fall=1

* figures in their units
let unarmed_edge_pct = 100 * run_max_110 / v(vdd)[0]
let held_edge_pct = 100 * run_max_held / v(vdd)[0]
let code0_pct = 100 * run_max_code0 / v(vdd)[0]
let setb_to_pre_ns = setb_to_pre * 1e9
print unarmed_edge_pct held_edge_pct code0_pct setb_to_pre_ns
.endc
.end
