* Main function, middle range, whole generator
.include ../src/pulsegen.spice
.include ../src/idac.spice
.include models/site_devices.spice

* trigger times, refined after the first pass
.param t1=2u t2=4.5u t3=8u t3b=8.9u t3c=9.1u t4a=11u t4b=12.2u
.param t5=14.5u t6=17.6u t7=21u t8=24.5u
.param tedge=1n tshort=5n tlong=3u
.param cdac_code=205
.csparam vhalf='vdd/2'

* step cap scale, halved to check that the widths do not depend on the cap
.param step_scale=1
.csparam cap_scale={step_scale}

* supplies with source resistance and bypass capacitor
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
cvddl vddl 0 1n
vvstart vstart_src 0 0.8
rvstart vstart_src vstart 2
cvstart vstart 0 1n
* VSTOP comes up 10 ns after the supplies
* The loop of latch, ramp and comparator has a second, unstable equilibrium (RUN and
* PRE half on, RAMP at VSTOP), and the operating point can land on it and stay. With
* VSTOP at 0 V the comparator holds the latch reset, so the operating point is unique.
vvstop vstop_src 0 pwl(0 0 10n 0 20n 1.8)
rvstop vstop_src vstop 100
ibias ibias 0 100n
cibias ibias 0 2p

* trigger, 50 ohm source
vtrig trig_src 0 pwl(0 0
+ {t1} 0 {t1+tedge} {vdd} {t1+tedge+tshort} {vdd} {t1+2*tedge+tshort} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+tedge+tlong} {vdd} {t2+2*tedge+tlong} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+tedge+tshort} {vdd} {t3+2*tedge+tshort} 0
+ {t3b} 0 {t3b+tedge} {vdd} {t3b+tedge+tshort} {vdd} {t3b+2*tedge+tshort} 0
+ {t3c} 0 {t3c+tedge} {vdd} {t3c+tedge+tshort} {vdd} {t3c+2*tedge+tshort} 0
+ {t4a} 0 {t4a+tedge} {vdd} {t4a+tedge+tshort} {vdd} {t4a+2*tedge+tshort} 0
+ {t4b} 0 {t4b+tedge} {vdd} {t4b+tedge+tshort} {vdd} {t4b+2*tedge+tshort} 0
+ {t5} 0 {t5+tedge} {vdd} {t5+tedge+tshort} {vdd} {t5+2*tedge+tshort} 0
+ {t6} 0 {t6+tedge} {vdd} {t6+tedge+tshort} {vdd} {t6+2*tedge+tshort} 0
+ {t7} 0 {t7+tedge} {vdd} {t7+tedge+tshort} {vdd} {t7+2*tedge+tshort} 0
+ {t8} 0 {t8+tedge} {vdd} {t8+tedge+tshort} {vdd} {t8+2*tedge+tshort} 0)
rtrig trig_src trig 50

* current code 127, 63 from 14 us, 64 from 17.5 us, 0 from 24 us
vidac_low idac_low_src 0 pwl(0 {vddl} 17.5u {vddl} 17.502u 0)
vidac6 idac6_src 0 pwl(0 {vddl} 14u {vddl} 14.002u 0 17.5u 0 17.502u {vddl} 24u {vddl} 24.002u 0)
ridac0 idac_low_src idac0 1k
ridac1 idac_low_src idac1 1k
ridac2 idac_low_src idac2 1k
ridac3 idac_low_src idac3 1k
ridac4 idac_low_src idac4 1k
ridac5 idac_low_src idac5 1k
ridac6 idac6_src idac6 1k

* capacitor code
vcdac0 cdac0 0 {vddl*(floor(cdac_code/1)-2*floor(cdac_code/2))}
vcdac1 cdac1 0 {vddl*(floor(cdac_code/2)-2*floor(cdac_code/4))}
vcdac2 cdac2 0 {vddl*(floor(cdac_code/4)-2*floor(cdac_code/8))}
vcdac3 cdac3 0 {vddl*(floor(cdac_code/8)-2*floor(cdac_code/16))}
vcdac4 cdac4 0 {vddl*(floor(cdac_code/16)-2*floor(cdac_code/32))}
vcdac5 cdac5 0 {vddl*(floor(cdac_code/32)-2*floor(cdac_code/64))}
vcdac6 cdac6 0 {vddl*(floor(cdac_code/64)-2*floor(cdac_code/128))}
vcdac7 cdac7 0 {vddl*(floor(cdac_code/128)-2*floor(cdac_code/256))}

* site select: 0, 1 at 4 us, 2 at 7.8 us, 3 at 10.5 us, 0 at 14 us, 1 at 17.5 us, 2 at 20.5 us, 3 at 24 us
vsel0 sel0_src 0 pwl(0 0 4u 0 4.002u {vddl} 7.8u {vddl} 7.802u 0 10.5u 0 10.502u {vddl} 14u {vddl} 14.002u 0
+ 17.5u 0 17.502u {vddl} 20.5u {vddl} 20.502u 0 24u 0 24.002u {vddl})
vsel1 sel1_src 0 pwl(0 0 7.8u 0 7.802u {vddl} 14u {vddl} 14.002u 0 20.5u 0 20.502u {vddl})
rsel0 sel0_src sel0 1k
rsel1 sel1_src sel1 1k

* generator
xdut vdd 0 vddl trig ibias vstart vstop idac0 idac1 idac2 idac3 idac4 idac5 idac6
+ cdac0 cdac1 cdac2 cdac3 cdac4 cdac5 cdac6 cdac7 sel0 sel1 site0 site1 site2 site3 pulse_lv pulsegen

* site loads: 1 pF each, a ferroelectric capacitor on SITE1, a tunnel junction on SITE2
csite0 site0 0 1p
csite1 site1 0 1p
csite2 site2 0 1p
csite3 site3 0 1p
xfe site1 0 fecap
xftj site2 0 ftj
cpulse_lv pulse_lv 0 20f

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13 trtol=1 itl1=1000 klu
.control
set vhalf = $&vhalf
let cap = 5n * cap_scale
set cap = $&cap
save v(site0) v(site1) v(site2) v(site3) v(trig) i(vdd) i(vddl)

* find the trigger-to-end time of the first pulse
tran 0.1n 3.5u 0 $cap
meas tran first_rise when v(site0)=$vhalf rise=1
meas tran first_end when v(site0)=$vhalf fall=1
let trigger_to_end = first_end - 2u
let t3b_new = 8u + trigger_to_end - 3n
let t3c_new = 8u + trigger_to_end + 10n
let t4b_new = 11u + trigger_to_end + 200n
alterparam t3b = $&t3b_new
alterparam t3c = $&t3c_new
alterparam t4b = $&t4b_new
reset

* run the whole sequence
tran 0.1n 25.5u 0 $cap
let steps = length(time)
echo "main sequence in $&steps steps"
* idle supply current from 0.4 us after the first pulse to 50 ns before the select changes
meas tran idle_vdd avg i(vdd) from=3.5u to=3.95u
meas tran idle_vddl avg i(vddl) from=3.5u to=3.95u
let idle_ua = (-idle_vdd - idle_vddl - 100n) * 1e6
print idle_ua
wrdata main_sites.txt v(site0) v(site1) v(site2) v(site3) v(trig)
.endc
.end
