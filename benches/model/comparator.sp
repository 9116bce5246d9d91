* Comparator trip point and delay against ramp slope, each range
.include header.spice
.include cells.spice
.include idac.spice

.param ibias_value=100n slope=1e4
.csparam vhalf='vdd/2'

* supplies and references
vdd vdd 0 {vdd}
vstart vstart 0 0.8
vstop vstop_src 0 1.8
rvstop vstop_src vstop 100
ibias ibias 0 {ibias_value}
cibias ibias 0 2p

* current DAC at code 127 for PBIAS, its output held
vramp_idac ramp_idac 0 1.3
xdac ramp_idac vstart ibias pbias vdd vdd vdd vdd vdd vdd vdd vdd 0 idac

* RAMP: a slow triangle for the trip point, then ramps at 1, 10 and 100 times the slope
* Each ramp starts from 1.6 V and rests there long enough for the comparator to reset.
vramp ramp_src 0 pwl(
+ 0 1.6
+ {1/slope} 1.6
+ {1/slope+1.5/slope} 1.9
+ {1/slope+3/slope} 1.6
+ {5/slope} 1.6
+ {5/slope+0.3/slope} 1.9
+ {5.5/slope} 1.9
+ {5.5/slope+0.3/slope} 1.6
+ {7/slope} 1.6
+ {7/slope+0.03/slope} 1.9
+ {7.5/slope} 1.9
+ {7.5/slope+0.03/slope} 1.6
+ {9/slope} 1.6
+ {9/slope+0.003/slope} 1.9
+ {9.5/slope} 1.9
+ {9.5/slope+0.003/slope} 1.6
+ {11/slope} 1.6)
rramp ramp_src ramp 50
cramp ramp 0 20f

* comparator with its own bias into the latch's reset input
xbias nbias vdd 0 bias_gen
xcomp ramp vstop reset nbias pbias vdd 0 comparator
creset reset 0 6f
vsetb setb 0 {vdd}
xlatch setb reset 0 0 0 0 0 0 0 run pre vdd 0 pulse_latch

.control
set noinit
foreach range 10u 100n 1n

  * first slope of each range, near its code 1 ramp
  if $range = 10u
    let slope_now = 1e6
  end
  if $range = 100n
    let slope_now = 1e4
  end
  if $range = 1n
    let slope_now = 1e2
  end
  alterparam ibias_value = $range
  alterparam slope = $&slope_now
  reset
  let stop = 11 / slope_now
  * The slow range keeps the finer cap: with twice the cap its lowest-slope delay moved by
  * microseconds, while the fast and middle ranges moved by picoseconds at four times the cap.
  let step = 0.004 / slope_now
  if $range = 1n
    let step = 0.001 / slope_now
  end
  tran $&step $&stop 0 $&step

  * trip point on the triangle, which rises at 0.2 times the first slope
  meas tran t_up when v(reset)=$&vhalf rise=1
  meas tran trip find v(ramp) at=t_up
  echo "range $range trip $&trip"

  * delays past VSTOP on the three ramps
  foreach crossing 2 3 4
    meas tran delay trig v(ramp) val=1.8 rise=$crossing targ v(reset) val=$&vhalf rise=$crossing
    echo "range $range crossing $crossing delay $&delay"
  end
  destroy all
end
.endc
.end
