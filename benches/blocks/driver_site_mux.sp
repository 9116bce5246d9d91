driver and site mux into 1 pF at the farthest site
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../../build/driver.spice
.include ../../build/site_mux.spice

vdd vdd 0 {vdd}

* RUN from a latch-sized output stage, 20 ns pulse
vrun_src run_b 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
xlp run run_b vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
xln run run_b 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

* select SITE3 (S1 S0 = 11)
vs0 s0 0 {vdd}
vs0b s0b 0 0
vs1 s1 0 {vdd}
vs1b s1b 0 0

xdrv run pulse vdd 0 driver

* load current on SITE3 for the output resistance, off in the transient
iprobe site3 0 dc 0

* PULSE wire to the mux and the down shifter input (estimate)
cpulse pulse 0 30f

xmux pulse s0 s0b s1 s1b site0 site1 site2 site3 vdd 0 site_mux

* 200 um to every site (estimate 40 fF and 20 ohm as a pi) and 1 pF device load
cw0a site0 0 20f
rw0 site0 far0 20
cw0b far0 0 20f
cl0 far0 0 1p
cw1a site1 0 20f
rw1 site1 far1 20
cw1b far1 0 20f
cl1 far1 0 1p
cw2a site2 0 20f
rw2 site2 far2 20
cw2b far2 0 20f
cl2 far2 0 1p
cw3a site3 0 20f
rw3 site3 far3 20
cw3b far3 0 20f
cl3 far3 0 1p

.option method=gear reltol=1e-4
.save v(vdd) v(run) v(pulse) v(site3) v(far3) v(far0) v(far1) v(far2)

* edges at the selected far site
.meas tran t10r when v(far3)='0.1*vdd' rise=1
.meas tran t90r when v(far3)='0.9*vdd' rise=1
.meas tran site_rise param='t90r-t10r'
.meas tran t90f when v(far3)='0.9*vdd' fall=1
.meas tran t10f when v(far3)='0.1*vdd' fall=1
.meas tran site_fall param='t10f-t90f'

* level and delays
.meas tran site_peak max v(far3) from=5n to=26n
.meas tran site_level param='site_peak/vdd'
.meas tran level_end find v(far3) at=25n
.meas tran t_run_rise when v(run)='vdd/2' rise=1
.meas tran t_site_rise when v(far3)='vdd/2' rise=1
.meas tran delay_rise param='t_site_rise-t_run_rise'
.meas tran t_run_fall when v(run)='vdd/2' fall=1
.meas tran t_site_fall when v(far3)='vdd/2' fall=1
.meas tran delay_fall param='t_site_fall-t_run_fall'

* unselected sites stay near VSS
.meas tran unselected0 max v(far0)
.meas tran unselected1 max v(far1)
.meas tran unselected2 max v(far2)

* figures in their units
.meas tran site_rise_ns param='site_rise*1e9'
.meas tran site_fall_ns param='site_fall*1e9'
.meas tran site_peak_pct param='100*site_peak/vdd'
.meas tran unselected_pct param='100*max(max(unselected0,unselected1),unselected2)/vdd'

* Hold RUN high and draw 1 mA from SITE3, so the drop gives the driver and gate resistance.
.control
tran 5p 40n 0 0.1n
alter vrun_src dc = 0
alter iprobe dc = 1m
op
let output_ohm = (v(vdd) - v(site3)) / 1m
print output_ohm
.endc
.end
