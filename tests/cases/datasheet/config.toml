include = "limits.toml"

[library]
cells = ["mrc_core", "ota_fd"]
bench = "osc"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[bench]]
name = "range"
deck = "benches/range.sp"

[[cell]]
name = "mrc_core"
layout = "build/layout/mrc_core.gds"

[[spec]]
name = "restart"
about = "Oscillation within this time of an enable that follows a 0.5 us disable (transistors)"
figure = "osc.t_restart_us"
max = 3.0
unit = "us"
