* Current DAC bias start-up
.include ../src/idac.spice

.param ibias_value=1n tramp=10n tbias=0 tstop=1m
.csparam vsupply='vdd'

* supply ramp from 1 us, with source resistance and bypass
vsup vdd_src 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rsup vdd_src vdd 0.5
csup vdd 0 1n
vstart vstart 0 0.8
vramp ramp 0 1.3

* bench current sink, full from tbias, complying down to VSS
* Its current falls to zero below 50 mV, as a source-measure unit's does at its compliance limit.
vbias_level bias_level 0 pwl(0 0 {tbias+1n} 0 {tbias+11n} {ibias_value})
bsink ibias 0 i = v(bias_level) * (1 - exp(-max(v(ibias), 0) / 0.05))
cibias ibias 0 2p

* code 127 from the level shifter outputs, 2 kohm each
rd0 vdd d0 2k
rd1 vdd d1 2k
rd2 vdd d2 2k
rd3 vdd d3 2k
rd4 vdd d4 2k
rd5 vdd d5 2k
rd6 vdd d6 2k

* comparator tail boost on PBIAS
xboost boost pbias vdd vdd sg13_hv_pmos w=96u l=2.6u ng=8
xboost_mirror boost boost 0 0 sg13_hv_nmos w=10u l=1u ng=2

xdac ramp vstart ibias pbias d0 d1 d2 d3 d4 d5 d6 vdd 0 idac

.control
set vsupply = $&vsupply
save v(vdd) i(vramp) v(bias_level)
foreach range 1 2 3
  set worst = -1
  set failed = 0
  foreach case 1 2 3 4

    * pick the range, the supply ramp and the bias timing
    if $range = 1
      alterparam ibias_value = 10u
      let expected = 127 * 10u
      set window = 20u
      set range_label = fast
    end
    if $range = 2
      alterparam ibias_value = 100n
      let expected = 127 * 100n
      set window = 60u
      set range_label = middle
    end
    if $range = 3
      alterparam ibias_value = 1n
      let expected = 127 * 1n
      set window = 6m
      set range_label = slow
    end
    if ($case = 1) | ($case = 3)
      alterparam tramp = 10n
      set ramp_label = "10 ns"
      let ramp_end = 1.01u
    else
      alterparam tramp = 100u
      set ramp_label = "100 us"
      let ramp_end = 101u
    end
    if $case < 3
      alterparam tbias = 0
      set bias_label = "before the supply"
      let bias_on = 0
    else
      let bias_on = ramp_end + 10u
      alterparam tbias = $&bias_on
      set bias_label = "after the supply"
    end
    let stop_time = ramp_end + 10u + $window
    let step_cap = stop_time / 2000
    let final_start = stop_time - $window / 20
    set expected = $&expected
    set bias_on = $&bias_on
    set stop_time = $&stop_time
    set step_cap = $&step_cap
    set final_start = $&final_start
    alterparam tstop = $stop_time
    reset
    echo "$range_label range, supply ramp $ramp_label, bias applied $bias_label"
    tran $step_cap $stop_time 0 $step_cap

    * settle to 1 % of the final RAMP current
    let final = 0
    let t90 = -1
    let t_last = -1
    let current = i(vramp)
    meas tran final avg current from=$final_start to=$stop_time
    let supply_90 = 0.9 * $vsupply
    meas tran t90 when v(vdd)=$&supply_90 rise=1
    let t_ref = $bias_on + 11n
    if t90 > t_ref
      let t_ref = t90
    end
    let error = abs(current - final) / abs(final) - 0.01
    meas tran t_last when error=0 cross=last
    let ratio = final / $expected
    if (ratio > 0.9) & (ratio < 1.1) & (t90 > 0) & (t_last > 0)
      let settle_us = (t_last - t_ref) * 1e6
      if settle_us < 0
        let settle_us = 0
      end
      echo "  final current $&final A, last 1 % crossing at $&t_last s, settled $&settle_us us after the later of supply and bias"
      if settle_us > $worst
        set worst = $&settle_us
      end
    else
      echo "  no settling: final current $&final A against $expected A"
      set failed = 1
    end
    destroy all
  end

  * print the worst case of the range, nothing if one case failed
  if ($failed = 0) & ($range = 1)
    let startup_fast_us = $worst
    print startup_fast_us
  end
  if ($failed = 0) & ($range = 2)
    let startup_middle_us = $worst
    print startup_middle_us
  end
  if ($failed = 0) & ($range = 3)
    let startup_slow_us = $worst
    print startup_slow_us
  end
  if $failed = 1
    echo "$range_label range: no start-up figure"
  end
end
.endc
.end
