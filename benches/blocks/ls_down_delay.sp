down shifter rise and fall delay
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include ../../build/ls_down.spice

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* PULSE from the driver output, 0.5 ns edges through 100 ohm
vin in_src 0 pwl(0 0 10n 0 10.5n {vdd} 30n {vdd} 30.5n 0)
rin in_src in 100

xdut in out vdd vddl 0 ls_down

* load: 50 um of wire (estimate) and one lv cell input
cwire out 0 20f
xlp out_load out vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1
xln out_load out 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

.option method=gear reltol=1e-4
.save v(in) v(out) i(vdd) i(vddl)
.tran 2p 50n 0 0.1n

* delays from IN at VDD/2 to OUT at VDDL/2
.meas tran t_in_rise when v(in)='vdd/2' rise=1
.meas tran t_out_rise when v(out)='vddl/2' rise=1
.meas tran delay_rise param='t_out_rise-t_in_rise'
.meas tran t_in_fall when v(in)='vdd/2' fall=1
.meas tran t_out_fall when v(out)='vddl/2' fall=1
.meas tran delay_fall param='t_out_fall-t_in_fall'
.meas tran skew param='delay_rise-delay_fall'

* idle current at both levels
.meas tran iddl_high avg i(vddl) from=25n to=29n
.meas tran iddl_low avg i(vddl) from=45n to=49n

* figures in their units
.meas tran delay_rise_ns param='delay_rise*1e9'
.meas tran delay_fall_ns param='delay_fall*1e9'
.meas tran skew_ns param='abs(skew)*1e9'
.end
