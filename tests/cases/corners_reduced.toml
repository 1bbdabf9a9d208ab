kind = "models"
kit = "sky130"
name = "corners_reduced"

[models]
no_liberty = "a reduced copy of signoff/corners.toml that tries the scheduling and the report of make corners in minutes"

[library]
cells = ["mrc_core", "ota_fd", "comp", "sw_ref", "ref_div", "ptat", "dac_ldo", "dac6", "bias", "outbuf"]
schematic = "build/netlist/{cell}.spice"
bench = "comp"
reason = "analog cells with no logic function of their own; their block benches print the figures that the model takes"

[spice]
init = ["set num_threads=1"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[cell]]
name = "mrc_core"
layout = "build/layout/mrc_core.gds"

[[bench]]
name = "mrc_core"
deck = "benches/cells/mrc_core.sp"

[[bench]]
name = "ota_fd"
deck = "benches/cells/ota_fd.sp"

[[bench]]
name = "comp"
deck = "benches/cells/comp.sp"

[[bench]]
name = "ref_div"
deck = "benches/cells/ref_div.sp"

[[bench]]
name = "ptat"
deck = "benches/cells/ptat.sp"

[[bench]]
name = "dac6"
deck = "benches/cells/dac6.sp"

[[bench]]
name = "trim"
command = "tclsh tcl/model_bench.tcl trim"
cell = ["mrc_core", "ota_fd", "comp", "sw_ref", "ref_div", "ptat", "dac_ldo", "dac6", "bias", "outbuf"]
minutes = 60

[[spec]]
name = "dac_monotonic"
figure = "dac6.monotonic"
min = 1
about = "VC1 - VC2 rises at every code"

# three seeds of each budget block at tt
[[spec]]
name = "ota_offset_seeds"
figure = "ota_fd.offset_chopped_mv"
min = -5.0
max = 5.0
unit = "mV"
samples = 3
corners = ["tt"]
reason = "three seeds of the budget's block at the typical corner"
about = "chopped OTA input offset under mismatch"

[[spec]]
name = "ptat_current_seeds"
figure = "ptat.ip_ua"
min = 2.0
max = 10.0
unit = "uA"
samples = 3
corners = ["tt"]
reason = "three seeds of the budget's block at the typical corner"
about = "I_P under mismatch"

[[spec]]
name = "dac_code0_seeds"
figure = "dac6.vc1_minus_vc2_code0_mv"
min = 50.0
max = 200.0
unit = "mV"
samples = 3
corners = ["tt"]
reason = "three seeds of the budget's block at the typical corner"
about = "VC1 - VC2 at code 0 under mismatch"

[[spec]]
name = "quad_code0_seeds"
figure = "mrc_core.g_code0_usiemens"
min = 8.0
max = 40.0
unit = "uS"
samples = 3
corners = ["tt"]
reason = "three seeds of the budget's block at the typical corner"
about = "quad conductance at code 0 under mismatch"

[[spec]]
name = "threshold_ratio_seeds"
figure = "ref_div.threshold_ratio_pct"
min = 24.0
max = 26.0
unit = "%"
samples = 3
corners = ["tt"]
reason = "three seeds of the budget's block at the typical corner"
about = "threshold spacing over the reference span under mismatch"

# the comparator at a second corner as well, which the budget leaves out
[[spec]]
name = "comp_offset_difference_sigma"
figure = "comp.offset_difference_mv"
max = 0.5
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["tt", "fs_hot"]
reason = "three seeds at the typical corner and at the crossing where the offset spreads most"
about = "standard deviation of the comparator's offset at the lower threshold less that at the upper"

# the trim set, in the same call as the blocks at tt
[[spec]]
name = "trim_transistor_seeds"
figure = "trim.freq_tran_mhz"
min = 7.76
max = 8.24
unit = "MHz"
samples = 3
corners = ["tt"]
reason = "three seeds at the typical corner"
about = "frequency after trim under mismatch, transistors at the chosen code"
