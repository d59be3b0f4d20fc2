include = "stand_in_limits.toml"

[[bench]]
name = "a"
deck = "a.sp"

[[spec]]
name = "own_row"
about = "Project row after the stop"
figure = "a.w"
max = 0.05
