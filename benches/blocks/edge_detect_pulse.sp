edge detector set pulse width and delay
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../build/edge_detect.spice

vdd vdd 0 {vdd}

* trigger from a 50 ohm source with 1 ns edges: 10 us long, then 2 ns long
vtrig trig_src 0 pwl(0 0 10n 0 11n {vdd} 10.01u {vdd} 10.011u 0 10.1u 0 10.101u {vdd} 10.102u {vdd} 10.103u 0)
rtrig trig_src trig 50

xdut trig setb vdd 0 edge_detect

* load: set inputs of the latch, two hv gates
xln1 n1 setb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xlp1 n1 setb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1
xln2 n2 setb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xlp2 n2 setb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1

.option method=gear reltol=1e-4
.save v(trig) v(setb)
.tran 10p 10.2u 0 1n

* long trigger
.meas tran t_trig1 when v(trig)='vdd/2' rise=1
.meas tran t_fall1 when v(setb)='vdd/2' fall=1
.meas tran t_rise1 when v(setb)='vdd/2' rise=1
.meas tran delay_long param='t_fall1-t_trig1'
.meas tran width_long param='t_rise1-t_fall1'

* falling edge of the long trigger must not fire
.meas tran min_after_fall min v(setb) from=10.005u to=10.09u

* short trigger
.meas tran t_trig2 when v(trig)='vdd/2' rise=2
.meas tran t_fall2 when v(setb)='vdd/2' fall=2
.meas tran t_rise2 when v(setb)='vdd/2' rise=2
.meas tran delay_short param='t_fall2-t_trig2'
.meas tran width_short param='t_rise2-t_fall2'

* figures in their units
.meas tran width_long_ns param='width_long*1e9'
.meas tran width_short_ns param='width_short*1e9'
.meas tran delay_long_ns param='delay_long*1e9'
.meas tran delay_short_ns param='delay_short*1e9'
.meas tran after_fall_pct param='100*min_after_fall/vdd'

.end
