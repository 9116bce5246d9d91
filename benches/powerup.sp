* Power-up with the references present, fast range
.include ../src/pulsegen.spice
.include ../src/idac.spice

.param ibias_value=10u
.param tramp=10u tfirst=15u tsettled=25u mark=0.2n marks=150
.csparam vhalf='vdd/2'
.csparam vsupply='vdd'

* supplies from 1 us, 10 us ramps, with source resistance and bypass capacitor
vdd vdd_src 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vddl vddl_src 0 pwl(0 0 1u 0 {1u+tramp} {vddl})
rvddl vddl_src vddl 0.5
cvddl vddl 0 1n

* references present before the supplies
vvstart vstart_src 0 0.8
rvstart vstart_src vstart 2
cvstart vstart 0 1n
vvstop vstop_src 0 1.8
rvstop vstop_src vstop 100

* bench current sink, complying down to VSS
* Its current falls to zero below 50 mV, as a source-measure unit's does at its compliance limit.
vbias_level bias_level 0 {ibias_value}
bsink ibias 0 i = v(bias_level) * (1 - exp(-max(v(ibias), 0) / 0.05))
cibias ibias 0 2p

* first trigger after the start-up time, then a settled one
vtrig trig_src 0 pwl(0 0
+ {tfirst} 0 {tfirst+1n} {vdd} {tfirst+21n} {vdd} {tfirst+22n} 0
+ {tsettled} 0 {tsettled+1n} {vdd} {tsettled+21n} {vdd} {tsettled+22n} 0)
rtrig trig_src trig 50

* step marks through each pulse
* The step cap that suits the idle stretch is far too coarse for a ramp, so these
* breakpoints hold the step near that of the fast and main benches while a pulse is on.
vmark_first mark_first 0 pulse(0 1 {tfirst} {mark/4} {mark/4} {mark/4} {mark} {marks})
rmark_first mark_first 0 1k
vmark_settled mark_settled 0 pulse(0 1 {tsettled} {mark/4} {mark/4} {mark/4} {mark} {marks})
rmark_settled mark_settled 0 1k

* codes and select follow the low supply, through 1 kohm
vcode_high code_high 0 pwl(0 0 1u 0 {1u+tramp} {vddl})
ridac0 code_high idac0 1k
ridac1 code_high idac1 1k
ridac2 code_high idac2 1k
ridac3 code_high idac3 1k
ridac4 code_high idac4 1k
ridac5 code_high idac5 1k
ridac6 code_high idac6 1k
* capacitor code 205 (11001101)
rcdac0 code_high cdac0 1k
rcdac1 0 cdac1 1k
rcdac2 code_high cdac2 1k
rcdac3 code_high cdac3 1k
rcdac4 0 cdac4 1k
rcdac5 0 cdac5 1k
rcdac6 code_high cdac6 1k
rcdac7 code_high cdac7 1k
rsel0 code_high sel0 1k
rsel1 code_high sel1 1k

* generator into 1 pF sites
xdut vdd 0 vddl trig ibias vstart vstop idac0 idac1 idac2 idac3 idac4 idac5 idac6
+ cdac0 cdac1 cdac2 cdac3 cdac4 cdac5 cdac6 cdac7 sel0 sel1 site0 site1 site2 site3 pulse_lv pulsegen
csite0 site0 0 1p
csite1 site1 0 1p
csite2 site2 0 1p
csite3 site3 0 1p
cpulse_lv pulse_lv 0 20f

.option method=gear maxord=2 reltol=1e-4 rshunt=1e13 trtol=1 itl1=1000 klu
.control
set vhalf = $&vhalf
set vsupply = $&vsupply
save v(site0) v(site1) v(site2) v(site3) v(trig)
* first trigger 5 us after the supply passes 90 % at 10 us
* The middle range gave 0.002 % with its first trigger 60 us after, at tt (revision 018a73d),
* and is left out to save CPU time.
tran 0.1n 25.1u 0 200n
let steps = length(time)
echo "fast range power-up in $&steps steps"

* sites before the first trigger
meas tran trig_first when v(trig)=$vhalf rise=1
meas tran site0_max max v(site0) from=0 to=trig_first
meas tran site1_max max v(site1) from=0 to=trig_first
meas tran site2_max max v(site2) from=0 to=trig_first
meas tran site3_max max v(site3) from=0 to=trig_first
let powerup_site_max_pct = max(max(site0_max, site1_max), max(site2_max, site3_max)) / $vsupply * 100

* first pulse against the settled one, selected site
meas tran first_width trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
meas tran settled_width trig v(site3) val=$vhalf rise=2 targ v(site3) val=$vhalf fall=2
let powerup_first_pulse_error_pct = abs(first_width / settled_width - 1) * 100
print powerup_site_max_pct powerup_first_pulse_error_pct
.endc
.end
