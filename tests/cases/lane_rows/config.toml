# a slice with two lane rows in its locked part and one of its own

include = "tests/cases/lane_rows/limits.toml"

[[spec]]
name = "lane_cpu"
figure = "lane.cpu_s"
max = 3000
stretch = true

[[spec]]
name = "levels_ratio"
figure = "levels.rlm_trimmed"
min = 0.95
