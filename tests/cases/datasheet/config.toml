include = "limits.toml"

[library]
cells = ["mrc_core", "ota_fd"]

[[cell]]
name = "mrc_core"
layout = "build/layout/mrc_core.gds"

[[spec]]
name = "startup_period"
about = "Shortest CLKOUT period after either enable, against the settled period (transistors)"
figure = "osc.period_min_pct"
min = -3.0
unit = "%"

[[spec]]
name = "startup_pulse"
about = "Narrowest CLKOUT pulse after either enable, against the settled period (transistors)"
figure = "osc.pulse_min_pct"
min = 33.3
unit = "%"

[[spec]]
name = "restart"
about = "Oscillation within this time of an enable that follows a 0.5 us disable (transistors)"
figure = "osc.t_restart_us"
max = 3.0
unit = "us"

[[spec]]
name = "agree_code16"
about = "Model frequency error against transistors at code 16, a prediction, every corner"
figure = "agree.err_code16_pct"
min = -2.0
max = 1.2
unit = "%"

[[spec]]
name = "agree_mid_budget"
about = "Model frequency error against transistors at code 32 within the trim's budget, every corner"
figure = "agree.err_mid_pct"
min = -2.0
max = 1.2
unit = "%"

[[spec]]
name = "agree_code48"
about = "Model frequency error against transistors at code 48, a prediction, every corner"
figure = "agree.err_code48_pct"
min = -2.0
max = 1.2
unit = "%"

[[spec]]
name = "agree_chosen_budget"
about = "Model frequency error against transistors at the chosen code within the trim's budget, every corner and seed"
figure = "trim.err_chosen_pct"
min = -2.0
max = 1.2
unit = "%"
samples = 4
corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
