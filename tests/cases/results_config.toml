include = "results_limits.toml"

[[cell]]
name = "cdac"
layout = "build/layout/cdac.gds"

[[spec]]
name = "width"
figure = "bench.width_ns"
min = 8.5
max = 11.5
unit = "ns"
about = "Fast width"
