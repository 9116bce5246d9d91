* Middle-range trim by a two-point fit
.include trim_fit.ctl

.control
* measure the predicted code
alterparam cdac_code = $predicted
reset
tran 0.1n 1.25u 0 $cap
meas tran w_predicted trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
set w_predicted = $&w_predicted
let steps = length(time)
echo "predicted cdac $predicted: width $&w_predicted s in $&steps steps"

* try the one neighbour that lies towards 1 us, since the width rises with the code
* The neighbour is skipped when the predicted width misses 1 us by at most a quarter
* of the fitted step: with the DNL within its 0.5 LSB limit, every step is at least
* half the fitted one, so the neighbour cannot come closer.
let neighbour = $predicted + 1
if $w_predicted > 1u
  let neighbour = $predicted - 1
end
set neighbour = $&neighbour
set w_neighbour = 0
let miss = abs($w_predicted - 1u)
if miss > 0.25 * $fit_slope
  alterparam cdac_code = $neighbour
  reset
  tran 0.1n 1.25u 0 $cap
  meas tran w_neighbour trig v(site3) val=$vhalf rise=1 targ v(site3) val=$vhalf fall=1
  set w_neighbour = $&w_neighbour
  let steps = length(time)
  echo "neighbour cdac $neighbour: width $&w_neighbour s in $&steps steps"
else
  echo "neighbour cdac $neighbour skipped: the predicted width is within a quarter step of 1 us"
end

* keep the closer of the two
set trim_code = $predicted
set trim_width = $w_predicted
if ($w_neighbour > 0) & (abs($w_neighbour / 1u - 1) < abs($w_predicted / 1u - 1))
  set trim_code = $neighbour
  set trim_width = $w_neighbour
end
let trimmed_code = $trim_code
let trimmed_width_us = $trim_width * 1e6
print trimmed_code trimmed_width_us
alterparam cdac_code = $trim_code
.endc
