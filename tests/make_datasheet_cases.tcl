#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set case [file join $here cases datasheet]
source [file join $root tcl datasheet.tcl]
file delete -force $case
file mkdir $case

proc write {path text {translation lf}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation $translation
    puts -nonewline $channel $text
    close $channel
}

# configuration: the specification's limits and the project's rows
file copy [file join $root signoff telrix.limits.toml] [file join $case limits.toml]
write [file join $case config.toml] {include = "limits.toml"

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
}
cd $case
set config [datasheet::read_config config.toml]
cd $root
set corners {tt ss_hot ff_cold ss_cold}

# values at each corner, in the order tt, ss_hot, ff_cold, ss_cold;
# agree_code48 misses its budget at ff_cold
set at_corners {
    range_low {4.8 3.5 6.4 5.0} range_high {12.4 9.0 16.4 12.8} startup {1.8 2.1 1.55 2.05}
    restart {1.78 2.13 1.54 2.0} startup_period {-0.11 0 -0.013 -0.022} startup_pulse {49.92 49.97 49.98 49.91}
    startup_bias {0.505 0.594 0.445 0.596} agree_mid {0.5 -0.4 1.0 -1.2} agree_mid_budget {0.5 -0.4 1.0 -1.2}
    agree_code16 {0.3 -0.6 0.9 -1.1} agree_code48 {0.7 -0.2 1.5 -0.9} stb_dm {65.1 62.6 66.3 73.8}
    stb_cm {70.5 73.3 66.7 73.1} stb_ldo {59.2 80.2 57.2 66.2} stb_ptat {73.5 73.7 74.2 71.4}
}
set at_tt {
    idd 0.517 main_typ 7.9 logic_bench 0 logic_reset 0 flow_violations 0 flow_setup 34.2 flow_hold 0.121
    supply_stretch 1.69
}
# samples 1 to 4 at each corner, unequal and in no order; ff_cold sample 3
# lies above the trim window, as in the sign-off run
set trim_model {
    tt {7.9 8.1 8.0 8.2} ss_hot {8.05 8.01 7.95 8.15} ff_cold {8.1 7.85 8.9 8.0} ss_cold {8.2 8.0 7.9 8.1}
}
set trim_transistors {
    tt {7.95 8.05 8.02 8.15} ss_hot {8.0 7.95 7.9 8.1} ff_cold {8.12 7.9 8.95 8.05} ss_cold {8.15 8.04 7.93 8.12}
}
set trim_duty {tt 50.1 ss_hot 49.9 ff_cold 50.2 ss_cold 49.8}
set trim_time {tt 113.0 ss_hot 113.0 ff_cold 112.9 ss_cold 113.1}
set frequency_code32 {tt 7.9 ss_hot 5.7 ff_cold 10.5 ss_cold 8.2}

# model sweep, geometric from code 0 to code 63 with the model's error at
# code 32 and a ripple that makes the steps unequal, codes in reverse
set values {}
foreach corner $corners low [dict get $at_corners range_low] high [dict get $at_corners range_high] \
        error [dict get $at_corners agree_mid] {
    set scale [expr {1 + $error / 100.0}]
    set lines {}
    set steps {}
    for {set code 0} {$code < 64} {incr code} {
        set frequency [expr {$low * $scale * pow($high / $low, $code / 63.0) * (1 + 0.002 * sin($code))}]
        set lines [linsert $lines 0 [format "%d,%.6f" $code $frequency]]
        if {$code > 0} {
            lappend steps [expr {100.0 * ($frequency / $previous - 1)}]
        }
        set previous $frequency
    }
    write [file join $case run spec sweep $corner sweep.csv] "code,freq_model_mhz\n[join $lines \n]\n"
    dict lappend values step_max $corner [format %.6f [tcl::mathfunc::max {*}$steps]]
    dict lappend values monotonic $corner [format %.6f [tcl::mathfunc::min {*}$steps]]
}
dict for {name numbers} $at_corners {
    foreach corner $corners value $numbers {
        dict lappend values $name $corner $value
    }
}
dict for {name value} $at_tt {
    dict set values $name [list tt $value]
}
foreach corner $corners {
    set k 0
    foreach model [dict get $trim_model $corner] transistors [dict get $trim_transistors $corner] {
        set where "$corner sample [incr k]"
        set error [format %.6f [expr {100.0 * ($model / $transistors - 1)}]]
        foreach {name value} [list freq_trimmed $model main_trimmed $transistors agree_chosen $error \
                agree_chosen_budget $error duty [expr {[dict get $trim_duty $corner] + 0.01 * $k}] \
                cal_time [expr {[dict get $trim_time $corner] + 0.01 * $k}]] {
            dict lappend values $name $where $value
        }
    }
}

# values table with CRLF line ends and rows table in the configuration's order, as signoff writes them
set csv [list row,where,value,unit,netlist]
set table [list $datasheet::header "|---|---|---|---|---|---|---|---|"]
foreach row [dict get $config spec] {
    set name [dict get $row name]
    set figure [dict get $row figure]
    set bench [lindex [split $figure .] 0]
    set low [datasheet::field $row min]
    set high [datasheet::field $row max]
    set worst ""
    foreach {where value} [dict get $values $name] {
        lappend csv "$name,$where,$value,[datasheet::field $row unit],schematic"
        set margin [tcl::mathfunc::min {*}[concat [expr {$low eq "" ? {} : $value - $low}] [expr {$high eq "" ? {} : $high - $value}]]]
        if {$worst eq "" || $margin < $best} {
            lassign [list $margin $value $where] best worst worst_where
        }
    }
    set numbers [lmap {where value} [dict get $values $name] {set value}]
    set limit [join [concat [expr {$low eq "" ? {} : "{at least [format %g $low]}"}] [expr {$high eq "" ? {} : "{at most [format %g $high]}"}]] ", "]
    set status [expr {$best >= 0 ? "met" : "missed"}]
    if {$bench ni {sar_tb flow}} {
        append status " on the schematic"
    }
    if {[datasheet::field $row stretch false]} {
        append status " (stretch)"
    }
    lappend table "| [dict get $row about] | $limit | [format %.5g $worst] | [datasheet::field $row unit] | $worst_where | [format %.5g [tcl::mathfunc::min {*}$numbers]] | [format %.5g [tcl::mathfunc::max {*}$numbers]] | $status |"
}
write [file join $case run spec values.csv] "[join $csv \r\n]\r\n" binary
write [file join $case run spec table.md] "[join $table \n]\n"
write [file join $case run report.json] "{\n \"version\": \"1\",\n \"name\": \"config\",\n \"verdict\": \"OPEN\",\n \"figures\": {}\n}\n"
foreach corner $corners {
    set figures [list freq_mhz [dict get $frequency_code32 $corner] duty_pct 50.020]
    foreach {name figure} {startup t_start_us restart t_restart_us} {
        lappend figures $figure [lindex [dict get $at_corners $name] [lsearch $corners $corner]]
    }
    write [file join $case run spec osc $corner post.log] [join [lmap {name value} $figures {set _ "$name = $value\n"}] ""]
}

# start-up waveform at tt: EN rises at 0.1 us, CLKOUT held low for 1.8 us,
# then 8 MHz at 50% with 1 ns edges, and the PTAT voltage settling with 150 ns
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
set rows [list " time              v(en)             v(clkout)         bias             "]
foreach t [lsort -real -unique $times] {
    set en [expr {$t <= 99.5e-9 ? 0.0 : $t >= 100.5e-9 ? 1.8 : 1.8 * ($t - 99.5e-9) / 1e-9}]
    set clock 0.0
    if {$t - $first >= -0.5e-9 && $t < $first + 20 * 125e-9} {
        set within [expr {fmod($t - $first + 0.5e-9, 125e-9)}]
        if {$within < 1e-9} {
            set clock [expr {1.8 * $within / 1e-9}]
        } elseif {$within < 62.5e-9} {
            set clock 1.8
        } elseif {$within < 63.5e-9} {
            set clock [expr {1.8 * (63.5e-9 - $within) / 1e-9}]
        }
    }
    set bias [expr {$t < 100e-9 ? 0.0 : 0.0546 * (1 - exp(-($t - 100e-9) / 150e-9))}]
    lappend rows [format " %.10e  %.10e  %.10e  %.10e " $t $en $clock $bias]
}
write [file join $case run spec osc tt osc.txt] "[join $rows \n]\n"

# make corners: its report with bench figures, mismatch statistics and judged rows
set judged {
    corners {
        {"frequency at code 63" "at least 8.5" 8.4755 MHz fs_hot 8.4755 16.422 "missed on the schematic"}
        {"frequency at code 0" "at most 7.5" 6.3905 MHz ff_cold 3.4037 6.3905 "met on the schematic"}
    }
    mismatch_1 {
        {"duty cycle at code 32 under mismatch" "at least 47, at most 53" 50.087 % "tt sample 6" 49.958 50.087 "met on the schematic"}
        {"duty cycle at code 32 under mismatch" "at least 47, at most 53" 50.087 % "tt sample 6" 49.958 50.087 "met on the schematic"}
    }
    mismatch_2 {
        {"duty cycle at code 0 under mismatch" "at least 47, at most 53" 49.916 % "ff_cold sample 3" 49.916 50.021 "met on the schematic"}
    }
}
set report [list "Generated by tcl/corners_report.tcl (make corners) from signoff/corners.toml and its runs; do not edit." "" \
    "# Corner and mismatch figures" "" "## range" "" "| Figure | tt | ff_cold | fs_hot |" "| --- | --- | --- | --- |" \
    "| f_code0_mhz | 4.8130 | 6.3905 | 3.4037 |" "| f_code63_mhz | 12.372 | 16.422 | 8.4755 |" "" \
    "## dac_ldo" "" "| Figure | tt | fs_hot |" "| --- | --- | --- |" "| vdd_min_v | 1.5667 | 1.6441 |" "" \
    "## Mismatch" "" "| Row | Figure | Samples | Corners | Statistic |" "| --- | --- | --- | --- | --- |" \
    "| duty_mid_seeds_tt | osc.duty_pct | 2 | tt | every sample |" "" "### osc" "" \
    "| Corner | Seed | Run | freq_mhz | duty_pct |" "| --- | --- | --- | --- | --- |" \
    "| tt | 1 | tt_sample_1 | 8.2064 | 50.047 |" "| tt | 2 | tt_sample_2 | 7.8154 | 50.028 |" \
    "| tt | mean |  | 8.0109 | 50.038 |" "| tt | standard deviation |  | 0.27648 | 0.013435 |"]
dict for {call rows} $judged {
    lappend report "" "## Rows judged in the $call runs" "" $datasheet::header "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend report "| [join $row { | }] |"
    }
}
lappend report "" "## Failed runs" "" "Every run printed its figures with no ngspice error."
write [file join $case corners.md] "[join $report \n]\n"

# a picture of one pixel for the core
write [file join $case layout.png] [binary decode base64 iVBORw0KGgoAAAANSUhEUgAAAAEAAAABCAYAAAAfFcSJAAAADUlEQVR42mP8z8DwHwAFBQIAX8jx0gAAAABJRU5ErkJggg==] binary

write [file join $case README.md] {# Datasheet test case

Every file in this folder is generated by tests/make_datasheet_cases.tcl and is committed together with it. Regenerate the folder from the repository root with `tclsh tests/make_datasheet_cases.tcl`, then run `tclsh tests/datasheet_tests.tcl`.

The folder holds, in small, every input of tcl/datasheet.tcl except the template and the pending list, which the tests take from doc/datasheet.in.md and signoff/pending. The configuration (config.toml) names mrc_core as drawn, includes a copy of signoff/telrix.limits.toml (limits.toml) and adds the project's rows, among them the model's agreement at codes 16, 32 and 48 and at the chosen code against the trim's budget. The sign-off run in run/ holds report.json, spec/values.csv with the CRLF line ends that signoff writes, spec/table.md, and the post.log, sweep.csv and osc.txt of the runs that the plots and the template read. corners.md is a corner report in small, and layout.png a picture of one pixel for the core.

| Input | Chosen so that |
|---|---|
| run/spec/sweep/CORNER/sweep.csv | the model is geometric from code 0 to code 63 with a ripple of 0.2% and the codes stand in reverse order |
| run/spec/osc/tt/osc.txt | EN rises at 0.1 us and CLKOUT starts 1.8 us later at 8 MHz and 50% duty |
| run/spec/osc/CORNER/post.log | code 32 runs at 7.9, 5.7, 10.5 and 8.2 MHz at tt, ss_hot, ff_cold and ss_cold |
| trim rows of values.csv | the samples are unequal and in no order, with a mean of 8.05 MHz from the model at tt, and ff_cold sample 3 misses the trim window at 8.9 MHz from the model and 8.95 MHz on transistors |
| agree_code48 | the model's error at code 48 misses the budget of 1.2% at ff_cold with 1.5% |

tests/datasheet_tests.tcl fills the template from a copy of this folder and checks figures with known answers in the document. It then fills it from copies with one input removed, garbled or made inconsistent, each of which must fail with its message and leave the previous document in place.
}

puts "wrote [llength [glob -directory $case -types f *]] files and the run folders in $case"
