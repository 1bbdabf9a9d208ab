#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set case [file join $here cases datasheet]
file delete -force $case
file mkdir $case

proc write {path text {translation lf}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation $translation
    puts -nonewline $channel $text
    close $channel
}

set corners {tt ss_hot ff_cold ss_cold}
set vdd {tt 1.8 ss_hot 1.62 ff_cold 1.98 ss_cold 1.62}

# configuration
write [file join $case limits.toml] {kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "freq_trimmed"
about = "Frequency after trim, every corner and mismatch seed (model)"
figure = "trim.freq_model_mhz"
min = 7.76
max = 8.24
unit = "MHz"
samples = 4
corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]

[[spec]]
name = "range_low"
about = "Frequency at code 0, every corner (transistors, extracted core)"
figure = "range.f_code0_mhz"
max = 7.5
unit = "MHz"

[[spec]]
name = "range_high"
about = "Frequency at code 63, every corner (transistors, extracted core)"
figure = "range.f_code63_mhz"
min = 8.5
unit = "MHz"

[[spec]]
name = "step_max"
about = "Largest frequency step between adjacent codes, all 64 codes (model)"
figure = "sweep.step_max_pct"
max = 2.0
unit = "%"

[[spec]]
name = "monotonic"
about = "Smallest frequency step between adjacent codes, all 64 codes (model)"
figure = "sweep.step_min_pct"
min = 0.0
unit = "%"

[[spec]]
name = "duty"
about = "Duty cycle at the chosen code, every corner and mismatch seed (transistors)"
figure = "trim.duty_pct"
min = 47.0
max = 53.0
unit = "%"
samples = 4
corners = [
  "tt", "ss_hot",
  "ff_cold", "ss_cold",
]

[[spec]]
name = "startup"
about = "Oscillation within this time of enable, every corner (transistors)"
figure = "osc.t_start_us"
max = 3.0
unit = "us"

[[spec]]
name = "cal_time"
about = "Calibration complete after reset release, every corner and seed (model)"
figure = "trim.t_cal_us"
max = 120.0
unit = "us"
samples = 4
corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]

[[spec]]
name = "agree_mid"
about = "Model frequency error against transistors at code 32, every corner"
figure = "agree.err_mid_pct"
min = -2.0
max = 2.0
unit = "%"

[[spec]]
name = "agree_chosen"
about = "Model frequency error against transistors at the chosen code, every corner and seed"
figure = "trim.err_chosen_pct"
min = -2.0
max = 2.0
unit = "%"
samples = 4
corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]

[[spec]]
name = "main_typ"
about = "Whole oscillator at the set code 32, typical corner (transistors)"
figure = "osc.freq_mhz"
min = 7.5
max = 8.5
unit = "MHz"
corners = ["tt"]
reason = "the typical corner alone"

[[spec]]
name = "main_trimmed"
about = "Whole oscillator at the code the trim chose, every corner and seed (transistors)"
figure = "trim.freq_tran_mhz"
min = 7.76
max = 8.24
unit = "MHz"
samples = 4
corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]

[[spec]]
name = "logic_bench"
about = "Self-checking bench of the trim search around the oscillator model, failed checks"
figure = "sar_tb.failures"
max = 0
corners = ["tt"]
reason = "logic simulation has no process corner"

[[spec]]
name = "supply_stretch"
about = "Frequency change at a fixed code from 1.62 V to 1.98 V (transistors)"
figure = "supply.dfreq_pct"
min = -2.0
max = 2.0
unit = "%"
stretch = true
corners = ["tt"]
reason = "the bench steps its own supply"
}

write [file join $case config.toml] {include = "limits.toml"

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
}

write [file join $case pending] {telrix:spec:logic_bench    the trim logic bench is not built in this case
model                       an open item that is no row
}

# figures at each corner
set frequency_code0 {tt 4.8 ss_hot 3.5 ff_cold 6.4 ss_cold 5.0}
set frequency_code63 {tt 12.4 ss_hot 9.0 ff_cold 16.4 ss_cold 12.8}
set frequency_code32 {tt 7.9 ss_hot 5.7 ff_cold 10.5 ss_cold 8.2}
set model_error {tt 0.5 ss_hot -0.4 ff_cold 1.0 ss_cold -1.2}
set start {tt 1.8 ss_hot 2.1 ff_cold 1.55 ss_cold 2.05}
set restart {tt 1.78 ss_hot 2.13 ff_cold 1.54 ss_cold 2.0}

# samples, unequal and in no order
set trim_model {
    tt {7.9 8.1 8.0 8.2}
    ss_hot {8.05 8.01 7.95 8.15}
    ff_cold {8.1 7.85 7.8 8.0}
    ss_cold {8.2 8.0 7.9 8.1}
}
set trim_transistors {
    tt {7.95 8.05 8.02 8.15}
    ss_hot {8.0 7.95 7.9 8.1}
    ff_cold {8.12 7.9 7.83 8.05}
    ss_cold {8.15 8.04 7.93 8.12}
}
set trim_duty {tt 50.1 ss_hot 49.9 ff_cold 50.2 ss_cold 49.8}
set trim_time {tt 113.0 ss_hot 113.0 ff_cold 112.9 ss_cold 113.1}

# model sweep, geometric from code 0 to code 63 with the model's error and
# a ripple that makes the steps unequal
set sweep_rows {}
set step_max {}
set step_min {}
foreach corner $corners {
    set scale [expr {1 + [dict get $model_error $corner] / 100.0}]
    set low [expr {[dict get $frequency_code0 $corner] * $scale}]
    set high [expr {[dict get $frequency_code63 $corner] * $scale}]
    set lines [list code,freq_model_mhz]
    set previous ""
    set steps {}
    for {set code 0} {$code < 64} {incr code} {
        set frequency [expr {$low * pow($high / $low, $code / 63.0) * (1 + 0.002 * sin($code))}]
        lappend lines [format "%d,%.6f" $code $frequency]
        if {$previous ne ""} {
            lappend steps [expr {100.0 * ($frequency / $previous - 1)}]
        }
        set previous $frequency
    }
    # codes in reverse, which the reader must sort
    write [file join $case run spec sweep $corner sweep.csv] "[join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]\n"
    dict set step_max $corner [tcl::mathfunc::max {*}$steps]
    dict set step_min $corner [tcl::mathfunc::min {*}$steps]
}

# values table, as signoff writes it with CRLF line ends
set values [list row,where,value,unit,netlist]
set statuses {}
proc add_row {name unit entries} {
    global values
    foreach {where value} $entries {
        lappend values "$name,$where,$value,$unit,schematic"
    }
}
set plain {}
foreach {name table} {range_low frequency_code0 range_high frequency_code63 startup start restart restart} {
    set entries {}
    foreach corner $corners {
        lappend entries $corner [dict get [set $table] $corner]
    }
    dict set plain $name $entries
}
foreach {name table} {step_max step_max monotonic step_min agree_mid model_error} {
    set entries {}
    foreach corner $corners {
        lappend entries $corner [format %.6f [dict get [set $table] $corner]]
    }
    dict set plain $name $entries
}
set samples {}
foreach {name table} {freq_trimmed trim_model main_trimmed trim_transistors} {
    set entries {}
    foreach corner $corners {
        set k 0
        foreach value [dict get [set $table] $corner] {
            lappend entries "$corner sample [incr k]" $value
        }
    }
    dict set samples $name $entries
}
foreach {name table} {duty trim_duty cal_time trim_time} {
    set entries {}
    foreach corner $corners {
        for {set k 1} {$k <= 4} {incr k} {
            lappend entries "$corner sample $k" [expr {[dict get [set $table] $corner] + 0.01 * $k}]
        }
    }
    dict set samples $name $entries
}
set entries {}
foreach corner $corners {
    set k 0
    foreach model [dict get $trim_model $corner] transistors [dict get $trim_transistors $corner] {
        lappend entries "$corner sample [incr k]" [format %.6f [expr {100.0 * ($model / $transistors - 1)}]]
    }
}
dict set samples agree_chosen $entries

set units {
    freq_trimmed MHz range_low MHz range_high MHz step_max % monotonic % duty % startup us
    cal_time us agree_mid % agree_chosen % main_typ MHz main_trimmed MHz supply_stretch % restart us
}
set limits {
    freq_trimmed {7.76 8.24} range_low {{} 7.5} range_high {8.5 {}} step_max {{} 2.0} monotonic {0.0 {}}
    duty {47.0 53.0} startup {{} 3.0} cal_time {{} 120.0} agree_mid {-2.0 2.0} agree_chosen {-2.0 2.0}
    main_typ {7.5 8.5} main_trimmed {7.76 8.24} supply_stretch {-2.0 2.0} restart {{} 3.0}
}
set abouts {
    freq_trimmed "Frequency after trim, every corner and mismatch seed (model)"
    range_low "Frequency at code 0, every corner (transistors, extracted core)"
    range_high "Frequency at code 63, every corner (transistors, extracted core)"
    step_max "Largest frequency step between adjacent codes, all 64 codes (model)"
    monotonic "Smallest frequency step between adjacent codes, all 64 codes (model)"
    duty "Duty cycle at the chosen code, every corner and mismatch seed (transistors)"
    startup "Oscillation within this time of enable, every corner (transistors)"
    cal_time "Calibration complete after reset release, every corner and seed (model)"
    agree_mid "Model frequency error against transistors at code 32, every corner"
    agree_chosen "Model frequency error against transistors at the chosen code, every corner and seed"
    main_typ "Whole oscillator at the set code 32, typical corner (transistors)"
    main_trimmed "Whole oscillator at the code the trim chose, every corner and seed (transistors)"
    logic_bench "Self-checking bench of the trim search around the oscillator model, failed checks"
    supply_stretch "Frequency change at a fixed code from 1.62 V to 1.98 V (transistors)"
    restart "Oscillation within this time of an enable that follows a 0.5 us disable (transistors)"
}
set all [dict merge $plain $samples [dict create main_typ [list tt 7.9] supply_stretch [list tt 1.69]]]

# rows table in the configuration's order, limits first
set table {"| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" "|---|---|---|---|---|---|---|---|"}
foreach name {freq_trimmed range_low range_high step_max monotonic duty startup cal_time agree_mid agree_chosen main_typ main_trimmed logic_bench supply_stretch restart} {
    if {$name eq "logic_bench"} {
        lappend table "| [dict get $abouts $name] | at most 0 |  |  |  |  |  | not measured |"
        continue
    }
    set entries [dict get $all $name]
    add_row $name [dict get $units $name] $entries
    lassign [dict get $limits $name] low high
    set numbers [dict values $entries]
    set worst ""
    set worst_where ""
    set margin_best ""
    foreach {where value} $entries {
        set margin {}
        if {$low ne ""} { lappend margin [expr {$value - $low}] }
        if {$high ne ""} { lappend margin [expr {$high - $value}] }
        set margin [tcl::mathfunc::min {*}$margin]
        if {$margin_best eq "" || $margin < $margin_best} {
            set margin_best $margin
            set worst $value
            set worst_where $where
        }
    }
    set limit_words [join [lmap {word bar} [list least $low most $high] {expr {$bar eq "" ? [continue] : "at $word [format %g $bar]"}}] ", "]
    set status [expr {$margin_best >= 0 ? "met on the schematic" : "missed on the schematic"}]
    if {$name eq "supply_stretch"} {
        append status " (stretch)"
    }
    lappend table "| [dict get $abouts $name] | $limit_words | [format %.5g $worst] | [dict get $units $name] | $worst_where | [format %.5g [tcl::mathfunc::min {*}$numbers]] | [format %.5g [tcl::mathfunc::max {*}$numbers]] | $status |"
}
write [file join $case run spec values.csv] "[join $values \r\n]\r\n" binary
write [file join $case run spec table.md] "[join $table \n]\n"
write [file join $case run report.json] "{\n \"version\": \"1\",\n \"name\": \"config\",\n \"verdict\": \"OPEN\",\n \"figures\": {}\n}\n"

# run folders, each with its netlist
proc cells_netlist {bench} {
    return "* The cells of bench $bench\n* mrc_core, extracted by Magic\n.subckt mrc_core IN1 IN2 VG1 VG2 OUT1 OUT2 VC1 VC2 VSS\n.ends mrc_core\n* ota_fd\n.subckt ota_fd INP INN OUTP OUTN VCMO Q QB IB EN VDD VSS\n.ends ota_fd\n"
}
foreach corner $corners {
    foreach bench {osc range sweep agree} {
        write [file join $case run spec $bench $corner cells.spice] [cells_netlist $bench]
    }
    write [file join $case run spec osc $corner post.log] [format "freq_mhz = %.5f\nduty_pct = 50.020\nt_start_us = %.4f\nt_restart_us = %.4f\n" \
        [dict get $frequency_code32 $corner] [dict get $start $corner] [dict get $restart $corner]]
    for {set k 1} {$k <= 4} {incr k} {
        write [file join $case run spec trim ${corner}_sample_$k cells.spice] [cells_netlist trim]
    }
}
write [file join $case run spec supply tt cells.spice] [cells_netlist supply]

# start-up waveform at tt: EN rises at 0.1 us, CLKOUT held low for 1.8 us,
# then 8 MHz at 50% with 1 ns edges, and the PTAT voltage settling with 150 ns
proc sample {time en clock bias} {
    return [format " %.10e  %.10e  %.10e  %.10e " $time $en $clock $bias]
}
set rows [list " time              v(en)             v(clkout)         bias             "]
set times {0.0 99.5e-9 100.5e-9}
for {set t 120e-9} {$t < 1.9e-6} {set t [expr {$t + 40e-9}]} {
    lappend times $t
}
set first [expr {0.1e-6 + 1.8e-6}]
for {set n 0} {$n < 20} {incr n} {
    set rise [expr {$first + $n * 125e-9}]
    lappend times [expr {$rise - 0.5e-9}] [expr {$rise + 0.5e-9}] [expr {$rise + 62.5e-9 - 0.5e-9}] [expr {$rise + 62.5e-9 + 0.5e-9}]
}
lappend times 4.5e-6
set times [lsort -real -unique $times]
foreach t $times {
    set en [expr {$t <= 99.5e-9 ? 0.0 : $t >= 100.5e-9 ? 1.8 : 1.8 * ($t - 99.5e-9) / 1e-9}]
    set clock 0.0
    set phase [expr {$t - $first}]
    if {$phase >= -0.5e-9 && $t < $first + 20 * 125e-9} {
        set within [expr {fmod($phase + 0.5e-9, 125e-9)}]
        if {$within < 1e-9} {
            set clock [expr {1.8 * $within / 1e-9}]
        } elseif {$within < 62.5e-9} {
            set clock 1.8
        } elseif {$within < 63.5e-9} {
            set clock [expr {1.8 * (63.5e-9 - $within) / 1e-9}]
        }
    }
    set bias [expr {$t < 100e-9 ? 0.0 : 0.0546 * (1 - exp(-($t - 100e-9) / 150e-9))}]
    lappend rows [sample $t $en $clock $bias]
}
write [file join $case run spec osc tt osc.txt] "[join $rows \n]\n"

# make corners: its report and the values it left
set corner_rows {
    {"frequency at code 63" "at least 8.5" 8.4755 MHz fs_hot 8.4755 16.422 "missed on the schematic"}
    {"frequency at code 0" "at most 7.5" 6.3905 MHz ff_cold 3.4037 6.3905 "met on the schematic"}
}
set report [list "Generated by tcl/corners_report.tcl (make corners) from signoff/corners.toml and its runs; do not edit." "" "# Corner and mismatch figures" "" "## Rows judged in the corners runs" "" \
    "The table of `build/corners/corners/spec/table.md`, as signoff wrote it." "" \
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" "|---|---|---|---|---|---|---|---|"]
foreach row $corner_rows {
    lappend report "| [join $row { | }] |"
}
lappend report "" "## Failed runs" "" "Every run printed its figures with no ngspice error."
write [file join $case corners.md] "[join $report \n]\n"
write [file join $case corners corners spec values.csv] "row,where,value,unit,netlist\r\nrange_high,tt,12.372,MHz,schematic\r\nrange_high,fs_hot,8.4755,MHz,schematic\r\nrange_high,ff_cold,16.422,MHz,schematic\r\nrange_low,fs_hot,3.4037,MHz,schematic\r\nrange_low,ff_cold,6.3905,MHz,schematic\r\n" binary

# block diagram source and a 1 by 1 picture of the core
write [file join $case readme.md] "# Case\n\n## Block diagram\n\n```\n  EN --> oscillator --> CLKOUT\n```\n\n## Interface\n"
write [file join $case layout.png] [binary decode base64 iVBORw0KGgoAAAANSUhEUgAAAAEAAAABCAYAAAAfFcSJAAAADUlEQVR42mP8z8DwHwAFBQIAX8jx0gAAAABJRU5ErkJggg==] binary

write [file join $case README.md] {# Datasheet test case

Every file in this folder is generated by tests/make_datasheet_cases.tcl and is committed together with it. Regenerate the folder from the repository root with `tclsh tests/make_datasheet_cases.tcl`, then run `tclsh tests/datasheet_tests.tcl`.

The folder holds, in small, every input of tcl/datasheet.tcl: a configuration of the four corners (config.toml, which includes limits.toml), a pending list, a sign-off run in run/ (report.json, spec/values.csv with the CRLF line ends that signoff writes, spec/table.md, and a run folder with its cells.spice for every value), a corner report with the values it was made from (corners.md and corners/), and a readme with a block diagram and a picture of one pixel for the core.

| Input | Chosen so that |
|---|---|
| run/spec/sweep/CORNER/sweep.csv | the model is geometric from code 0 to code 63 with a ripple of 0.2% and the codes stand in reverse order |
| run/spec/osc/tt/osc.txt | EN rises at 0.1 us and CLKOUT starts 1.8 us later at 8 MHz and 50% duty |
| run/spec/osc/CORNER/post.log | code 32 runs at 7.9, 5.7, 10.5 and 8.2 MHz at tt, ss_hot, ff_cold and ss_cold, so ss_cold to ss_hot is -30.49% |
| trim rows of values.csv | the samples are unequal and in no order, with a mean of 8.05 MHz from the model at tt |
| logic_bench | the row is not measured and stands in the pending list |

tests/datasheet_tests.tcl runs the generator on a copy of this folder and checks figures with known answers in the document. It then runs it on copies with one input removed, garbled or made inconsistent, each of which must fail with its message and leave the previous document in place.
}

puts "wrote [llength [glob -directory $case -types f *]] files and the run folders in $case"
