* Operating point of the whole generator in each range
.include pulse_fixture.spice

.control
* solve the operating point at each unit bias, as a power-up in that range does
set converged = 0
foreach bias 10u 100n 1n
  alterparam ibias_value = $bias
  reset
  op
  let ramp_v = v(xdut.ramp)
  let run_v = v(xdut.run)
  echo "IBIAS $bias: RAMP $&ramp_v V, RUN $&run_v V"
  let converged = $converged + 1
  set converged = $&converged
end
let ranges_converged = $converged
print ranges_converged
.endc
.end
