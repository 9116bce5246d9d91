* Whole generator with one trigger, site 3 selected
.include ../src/pulsegen.spice
.include ../src/idac.spice

.param ibias_value=100n idac_code=127 cdac_code=205 ttrig=0.1u
* current DAC well junctions, set by the slow bench
.param wells=0
.csparam vhalf='vdd/2'
.csparam vsupply='vdd'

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
ibias ibias 0 {ibias_value}
cibias ibias 0 2p

* trigger, 50 ohm source, 1 ns edges
vtrig trig_src 0 pwl(0 0 {ttrig} 0 {ttrig+1n} {vdd} {ttrig+21n} {vdd} {ttrig+22n} 0)
rtrig trig_src trig 50

* codes and select through 1 kohm
vidac0 idac0_src 0 {vddl*(floor(idac_code/1)-2*floor(idac_code/2))}
vidac1 idac1_src 0 {vddl*(floor(idac_code/2)-2*floor(idac_code/4))}
vidac2 idac2_src 0 {vddl*(floor(idac_code/4)-2*floor(idac_code/8))}
vidac3 idac3_src 0 {vddl*(floor(idac_code/8)-2*floor(idac_code/16))}
vidac4 idac4_src 0 {vddl*(floor(idac_code/16)-2*floor(idac_code/32))}
vidac5 idac5_src 0 {vddl*(floor(idac_code/32)-2*floor(idac_code/64))}
vidac6 idac6_src 0 {vddl*(floor(idac_code/64)-2*floor(idac_code/128))}
ridac0 idac0_src idac0 1k
ridac1 idac1_src idac1 1k
ridac2 idac2_src idac2 1k
ridac3 idac3_src idac3 1k
ridac4 idac4_src idac4 1k
ridac5 idac5_src idac5 1k
ridac6 idac6_src idac6 1k
vcdac0 cdac0_src 0 {vddl*(floor(cdac_code/1)-2*floor(cdac_code/2))}
vcdac1 cdac1_src 0 {vddl*(floor(cdac_code/2)-2*floor(cdac_code/4))}
vcdac2 cdac2_src 0 {vddl*(floor(cdac_code/4)-2*floor(cdac_code/8))}
vcdac3 cdac3_src 0 {vddl*(floor(cdac_code/8)-2*floor(cdac_code/16))}
vcdac4 cdac4_src 0 {vddl*(floor(cdac_code/16)-2*floor(cdac_code/32))}
vcdac5 cdac5_src 0 {vddl*(floor(cdac_code/32)-2*floor(cdac_code/64))}
vcdac6 cdac6_src 0 {vddl*(floor(cdac_code/64)-2*floor(cdac_code/128))}
vcdac7 cdac7_src 0 {vddl*(floor(cdac_code/128)-2*floor(cdac_code/256))}
rcdac0 cdac0_src cdac0 1k
rcdac1 cdac1_src cdac1 1k
rcdac2 cdac2_src cdac2 1k
rcdac3 cdac3_src cdac3 1k
rcdac4 cdac4_src cdac4 1k
rcdac5 cdac5_src cdac5 1k
rcdac6 cdac6_src cdac6 1k
rcdac7 cdac7_src cdac7 1k
vsel sel_src 0 {vddl}
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k

* generator into 1 pF sites
xdut vdd 0 vddl trig ibias vstart vstop idac0 idac1 idac2 idac3 idac4 idac5 idac6
+ cdac0 cdac1 cdac2 cdac3 cdac4 cdac5 cdac6 cdac7 sel0 sel1 site0 site1 site2 site3 pulse_lv pulsegen
+ idac_wells={wells}
csite0 site0 0 1p
csite1 site1 0 1p
csite2 site2 0 1p
csite3 site3 0 1p
cpulse_lv pulse_lv 0 20f

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13 trtol=1 itl1=1000 klu
