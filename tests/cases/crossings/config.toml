kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.08}

[[bench]]
name = "edge_detect"
deck = "benches/blocks/edge_detect_pulse.sp"

[[bench]]
name = "slow"
deck = "benches/slow.sp"

[[spec]]
name = "set_pulse_long"
figure = "edge_detect.width_long_ns"
min = 1.5
max = 4
unit = "ns"
about = "Set pulse width after a 10 us trigger"

[[spec]]
name = "rearm_delay"
figure = "edge_detect.rearm_ns"
min = 20
unit = "ns"

[[spec]]
name = "slow_ratio"
figure = "slow.ratio_error_pct"
max = 8
unit = "%"
