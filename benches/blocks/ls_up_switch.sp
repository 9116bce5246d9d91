up shifter delay and idle current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include ../../build/ls_up.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* code bit from an lv logic output, 0.2 ns edges at the inverter input
vin in_b 0 pwl(0 {vddl} 10n {vddl} 10.2n 0 60n 0 60.2n {vddl})
xdp in in_b vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
xdn in in_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

xdut in out outb vdd vddl 0 ls_up

* load: bit 7 code switch gate on OUT (estimate), one small hv gate on OUTB
cout out 0 160f
xlp outb_load outb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xln outb_load outb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.option method=gear reltol=1e-4
.save v(in) v(out) v(outb) i(vdd) i(vddl)
.tran 5p 110n 0 0.2n

* delays from IN at VDDL/2 to OUT at VDD/2
.meas tran t_in_rise when v(in)='vddl/2' rise=1
.meas tran t_out_rise when v(out)='vdd/2' rise=1
.meas tran delay_rise param='t_out_rise-t_in_rise'
.meas tran t_in_fall when v(in)='vddl/2' fall=1
.meas tran t_out_fall when v(out)='vdd/2' fall=1
.meas tran delay_fall param='t_out_fall-t_in_fall'
.meas tran outb_state find v(outb) at=55n
.meas tran out_high find v(out) at=55n
.meas tran out_low find v(out) at=105n

* idle supply current in both states
.meas tran idd_high avg i(vdd) from=45n to=55n
.meas tran iddl_high avg i(vddl) from=45n to=55n
.meas tran idd_low avg i(vdd) from=95n to=105n
.meas tran iddl_low avg i(vddl) from=95n to=105n

* figures in their units
.meas tran delay_rise_ns param='delay_rise*1e9'
.meas tran delay_fall_ns param='delay_fall*1e9'
.meas tran out_high_pct param='100*out_high/vdd'
.meas tran out_low_pct param='100*out_low/vdd'
.meas tran static_na param='1e9*max(max(abs(idd_high),abs(idd_low)),max(abs(iddl_high),abs(iddl_low)))'
.end
