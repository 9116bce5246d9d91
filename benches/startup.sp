* bias generator start-up
.option method=gear reltol=1e-4

* supplies, fast and slow ramp
vdd_fast vdd_fast 0 pwl(0 0 10n {vdd})
vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})

* bias generators, each loaded by a copy of the comparator tail
xfast nbias_fast vdd_fast 0 bias_gen
xslow nbias_slow vdd_slow 0 bias_gen
xtail_fast tail_fast nbias_fast 0 0 sg13_hv_nmos w=48u l=4u ng=12
xtail_slow tail_slow nbias_slow 0 0 sg13_hv_nmos w=48u l=4u ng=12
vtail_fast tail_fast 0 1.0
vtail_slow tail_slow 0 1.0

.tran 10n 160u 0 20n

.control
save v(vdd_fast) v(vdd_slow) i(vtail_fast) i(vtail_slow)
run
let current_fast = -i(vtail_fast)
let current_slow = -i(vtail_slow)

* run the same settling measure on both ramps
foreach ramp fast slow
  let supply_end = -1
  let current_end = -1
  let t90 = -1
  let t_last = -1
  meas tran supply_end find v(vdd_$ramp) at=155u
  meas tran current_end avg current_$ramp from=150u to=160u
  let v90 = 0.9 * supply_end
  meas tran t90 when v(vdd_$ramp)=$&v90 rise=1
  let excursion = abs(current_$ramp - current_end) - 0.1 * abs(current_end)
  meas tran t_last when excursion=0 cross=last
  echo "$ramp ramp: supply $&supply_end V, final current $&current_end A, 90 % at $&t90 s, last excursion at $&t_last s"

  * print nothing if the reference never started or a measure failed
  if (supply_end > 0) & (current_end > 1e-6) & (t90 > 0) & (t_last > 0)
    let settle = (t_last - t90) * 1e6
    if settle < 0
      let settle = 0
    end
    echo "settle_us = $&settle"
  else
    echo "$ramp ramp: no settling time"
  end
end
.endc
.end
