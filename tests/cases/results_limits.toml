kind = "models"

[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 14
unit = "ns"
about = "Trigger to end"

[[spec]]
name = "level"
figure = "bench.level_pct"
min = 95
unit = "%"
about = "Peak level"

[[spec]]
name = "ratio"
figure = "bench.ratio_pct"
max = 8
unit = "%"
about = "Slow ratio"
