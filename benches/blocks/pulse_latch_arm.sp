* pulse latch re-arm and code zero
* An edge while set (SETB held low from 320 ns to 340 ns, past the reset at 330 ns) must not set the latch again.
* A reset pulse at 2 ns clears a latch that powers up set, as the comparator does in the generator.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/pulse_latch.spice
.param vdd=3.3

* supplies and stimulus
vdd vdd 0 {vdd}
vsetb setb_src 0 pwl(0 {vdd} 80n {vdd} 90n {vdd} 90.2n 0 93n 0 93.2n {vdd} 190n {vdd} 190.2n 0 193n 0 193.2n {vdd} 280n {vdd} 280.2n 0 283n 0 283.2n {vdd} 320n {vdd} 320.2n 0 340n 0 340.2n {vdd} 400n {vdd} 400.2n 0 403n 0 403.2n {vdd})
rsetb setb_src setb 200
vreset reset_src 0 pwl(0 0 2n 0 2.2n {vdd} 6n {vdd} 6.2n 0 80n 0 180n 0 180.2n {vdd} 185n {vdd} 185.2n 0 330n 0 330.2n {vdd} 335n {vdd} 335.2n 0)
rreset reset_src reset 200
vcode code_src 0 pwl(0 {vdd} 80n {vdd} 380n {vdd} 380.5n 0)
rcode code_src code 1k
x1 setb reset code 0 0 0 0 0 0 run pre vdd 0 pulse_latch
crun run 0 10f
cpre pre 0 100f

.option method=gear reltol=1e-4
.tran 0.05n 480n
.control
run
let half = 0.5 * v(vdd)[0]
meas tran run_rise1 when v(run)=$&half rise=1 td=70n
meas tran run_fall1 when v(run)=$&half fall=1 td=70n
meas tran pre_fall1 when v(pre)=$&half fall=1 td=70n
meas tran run_fall2 when v(run)=$&half fall=2 td=70n
meas tran arm_back when v(x1.arm)=$&half rise=2 td=70n
let rearm_ns = (arm_back - run_fall2) * 1e9
print rearm_ns
meas tran run_max_110 max v(run) from=188n to=270n
meas tran run_rise2 when v(run)=$&half rise=2 td=70n
meas tran run_max_held max v(run) from=336n to=380n
meas tran run_max_code0 max v(run) from=390n to=480n
meas tran setb_to_pre trig v(setb) val=$&half fall=1 td=70n targ v(pre) val=$&half fall=1 td=70n

* figures in their units
let unarmed_edge_pct = 100 * run_max_110 / v(vdd)[0]
let held_edge_pct = 100 * run_max_held / v(vdd)[0]
let code0_pct = 100 * run_max_code0 / v(vdd)[0]
let setb_to_pre_ns = setb_to_pre * 1e9
print unarmed_edge_pct held_edge_pct code0_pct setb_to_pre_ns
.endc
.end
