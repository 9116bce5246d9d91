* Operating point of the whole generator in each range
.include pulse_fixture.spice

.control
* A failed point must not count, so the transient fallback is switched off
* (the first three fields keep the defaults), and a range counts only when its
* own plot holds the solved RAMP. A failed op still opens an empty plot.
optran 1 1 1 0 10u 0

* solve the operating point at each unit bias, as a power-up in that range does
set converged = 0
foreach bias 10u 100n 1n
  alterparam ibias_value = $bias
  reset
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  let solved = 0
  if $same ne 0
    let solved = length(v(xdut.ramp))
  end
  if solved > 0
    let ramp_v = v(xdut.ramp)
    let run_v = v(xdut.run)
    echo "IBIAS $bias: RAMP $&ramp_v V, RUN $&run_v V"
    let converged = $converged + 1
    set converged = $&converged
  else
    echo "IBIAS $bias: no operating point"
  end
end
let ranges_converged = $converged
print ranges_converged
.endc
.end
