#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set case [file join $root tests cases datasheet]
set generator [file join $root tcl datasheet.tcl]
source $generator

set passed 0
set failed 0
proc report {name problem} {
    global passed failed
    if {$problem eq ""} {
        puts [format "pass  %s" $name]
        incr passed
    } else {
        puts [format "FAIL  %s: %s" $name $problem]
        incr failed
    }
}

proc same {actual expected} {
    if {$actual ne $expected} {
        return "got \"$actual\", expected \"$expected\""
    }
    return ""
}

proc fails_with {script fragment} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error, expected one with \"$fragment\""
    }
    if {[string first $fragment $message] < 0} {
        return "error \"$message\", expected \"$fragment\""
    }
    return ""
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] telrix_datasheet_[pid]]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# number display
report show_digits [same [lmap value {7.89583 50.0274 0.5161033 16.422 113 -0.11 0 1.5e-5 -30.488} {datasheet::show $value}] \
    {7.896 50.03 0.5161 16.42 113.0 -0.1100 0 1.5e-05 -30.49}]

# statistics, in both orders
set plain {
    {corner ss_hot value 5.7} {corner tt value 7.9} {corner ff_cold value 10.5}
}
report statistics_plain [same [datasheet::statistics $plain tt] {5.7 7.9 10.5}]
report statistics_plain_reversed [same [datasheet::statistics [lreverse $plain] tt] {5.7 7.9 10.5}]
set samples {
    {corner tt value 8.0} {corner ss_hot value 7.8} {corner tt value 8.2} {corner ss_hot value 8.3}
}
report statistics_samples [same [datasheet::statistics $samples tt] {7.8 8.1 8.3}]
report statistics_samples_reversed [same [datasheet::statistics [lreverse $samples] tt] {7.8 8.1 8.3}]

# places in the values table
set corners {tt ss_hot ff_cold ss_cold}
report where_corner [same [datasheet::parse_where tt $corners] {tt {} tt}]
report where_sample [same [datasheet::parse_where "ss_hot sample 3" $corners] {ss_hot 3 ss_hot_sample_3}]
report where_folder [same [datasheet::parse_where ss_hot_sample_3 $corners] {ss_hot 3 ss_hot_sample_3}]
report where_unknown_corner [fails_with {datasheet::parse_where tt_hot $corners} "names corner tt_hot"]
report where_garbled [fails_with {datasheet::parse_where "tt sample x" $corners} "unknown place"]

# limits
report limit_window [same [datasheet::limit_text {name a min 7.76 max 8.24}] "7.76 to 8.24"]
report limit_max [same [datasheet::limit_text {name a max 3.0}] "at most 3"]
report limit_min [same [datasheet::limit_text {name a min 0.0}] "at least 0"]
report limit_garbled [fails_with {datasheet::limit_text {name a max 3,0}} "has max"]

# table rows and sources
report split_escaped [same [datasheet::split_row {| a \| b | c |}] {{a | b} c}]
report source_unknown [fails_with {datasheet::source_kind noise.jitter_ps} "not known"]
report source_model [same [datasheet::source_kind trim.freq_model_mhz] model]
report source_transistors [same [datasheet::source_kind trim.freq_tran_mhz] transistors]
report netlist_plain [same [datasheet::netlist_label schematic {}] schematic]
report netlist_extracted [same [datasheet::netlist_label schematic {mrc_core}] "schematic, extracted mrc_core"]
report netlist_configured [same [datasheet::netlist_label configured {}] "extracted layout"]
report meaning_extracted [same [datasheet::source_meaning "schematic, extracted mrc_core"] "transistors in ngspice, mrc_core from its extracted layout and the other cells from their xschem schematics, as the netlist of each run shows"]
report meaning_unknown [fails_with {datasheet::source_meaning "hand calculation"} "no meaning"]
report netlist_unknown [fails_with {datasheet::netlist_label drawn {}} "unknown netlist"]
report relative_beside [same [datasheet::relative_path doc/plot.png doc] plot.png]
report relative_up [same [datasheet::relative_path doc/core.png build/work/doc] ../../../doc/core.png]

# configuration, with an include and an array over several lines
set here [pwd]
cd $case
set config [datasheet::read_config config.toml]
cd $here
report config_rows [same [llength [dict get $config spec]] 15]
report config_array [same [datasheet::field [datasheet::row_of_figure [dict get $config spec] trim.duty_pct] corners {}] {tt ss_hot ff_cold ss_cold}]
report config_pairs [same [lmap pair [datasheet::temperature_pairs [dict get $config corner]] {
    lmap corner $pair {dict get $corner name}
}] {{ss_cold ss_hot}}]

# model sweep, written with the codes in reverse
set sweep [datasheet::read_sweep [file join $case run spec sweep tt sweep.csv]]
set problem [same [llength $sweep] 64]
if {$problem eq "" && !([lindex $sweep 0] < [lindex $sweep 32] && [lindex $sweep 32] < [lindex $sweep 63])} {
    set problem "codes 0, 32 and 63 read [lindex $sweep 0], [lindex $sweep 32], [lindex $sweep 63]"
}
report sweep_order $problem
set lines [split [string trim [read [set channel [open [file join $case run spec sweep tt sweep.csv]]]]] \n]
close $channel
report sweep_short [fails_with {datasheet::read_sweep [scratch_file short.csv "[join [lrange $lines 0 end-1] \n]\n"]} "holds 63 codes"]
report sweep_garbled [fails_with {datasheet::read_sweep [scratch_file garbled.csv "[join [lreplace $lines 5 5 [string map {. O} [lindex $lines 5]]] \n]\n"]} "not a positive number"]
report sweep_twice [fails_with {datasheet::read_sweep [scratch_file twice.csv "[join [lreplace $lines 5 5 [lindex $lines 6]] \n]\n"]} "appears twice"]
report sweep_truncated [fails_with {datasheet::read_sweep [scratch_file truncated.csv [join $lines \n]]} "truncated"]
report sweep_header [fails_with {datasheet::read_sweep [scratch_file header.csv "[join [lrange $lines 1 end] \n]\n"]} "expected code,freq_model_mhz"]
report sweep_missing [fails_with {datasheet::read_sweep [file join $scratch none.csv]} "is missing"]

# values table, as signoff writes it with CRLF line ends
set values [datasheet::read_values [file join $case run spec values.csv]]
report values_read [same [lrange [lindex $values 0] 0 5] {row freq_trimmed where {tt sample 1} value 7.9}]
report values_garbled [fails_with {datasheet::read_values [scratch_file garbled_values.csv "row,where,value,unit,netlist\nrange_low,tt,4.8O,MHz,schematic\n"]} "is not a number"]
report values_fields [fails_with {datasheet::read_values [scratch_file fields.csv "row,where,value,unit,netlist\nrange_low,tt,4.8,MHz\n"]} "expected 5 fields"]
report values_header [fails_with {datasheet::read_values [scratch_file values_header.csv "row,where,value\nrange_low,tt,4.8\n"]} "expected row,where,value,unit,netlist"]
report values_empty [fails_with {datasheet::read_values [scratch_file values_empty.csv "row,where,value,unit,netlist\n"]} "holds no value"]

# figures of a post script
report figures_garbled [fails_with {datasheet::read_figures [scratch_file post_garbled.log "freq_mhz = 7.9O\n"]} "not a number"]
report figures_twice [fails_with {datasheet::read_figures [scratch_file post_twice.log "freq_mhz = 7.9\nfreq_mhz = 8.0\n"]} "printed twice"]
report figures_missing [fails_with {datasheet::figure_of [scratch_file post_other.log "duty_pct = 50\n"] freq_mhz} "no freq_mhz"]

# the generator on the case, end to end
proc run_generator {folder {extra {}}} {
    global generator root
    set here [pwd]
    cd $folder
    set options [list -config config.toml -run run -pending pending -corners-doc corners.md \
        -corners-run corners -readme readme.md -layout layout.png -scripts [file join $root plots] \
        -work work -doc doc/datasheet.md -images doc]
    set status 0
    if {[catch {exec [info nameofexecutable] $generator {*}$options {*}$extra 2> [file join $folder stderr]} output details]} {
        set status 1
        regsub {\n?child process exited abnormally$} $output "" output
        if {[lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
            set status -1
        }
    }
    cd $here
    set channel [open [file join $folder stderr]]
    set errors [string trim [read $channel]]
    close $channel
    return [list $status [string trim $output] $errors]
}

proc fresh {name} {
    global case scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy $case $folder
    return $folder
}

set folder [fresh good]
lassign [run_generator $folder] status output errors
if {$status != 0} {
    report end_to_end "exit $status: $errors"
} else {
    set channel [open [file join $folder doc datasheet.md]]
    set document [read $channel]
    close $channel
    set problems {}
    foreach wanted {
        "Generated by tcl/datasheet.tcl (make datasheet) from config.toml"
        "whose verdict was SIGNOFF OPEN"
        "| schematic, extracted mrc_core | transistors in ngspice, mrc_core from its extracted layout"
        "| Whole oscillator at the set code 32, typical corner | 7.900 | 7.900 | 7.900 | MHz | 7.5 to 8.5 | met on the schematic | schematic, extracted mrc_core | `osc` | tt only |"
        "| Frequency at code 0, every corner | 3.500 | 4.800 | 6.400 | MHz | at most 7.5 | met on the schematic | schematic, extracted mrc_core | `range` | 4 corners |"
        "| Frequency after trim, every corner and mismatch seed | 7.800 | 8.050 | 8.200 | MHz | 7.76 to 8.24 | met on the schematic | model | `trim` | 4 corners x 4 samples |"
        "| Model frequency error against transistors at code 32, every corner | -1.200 | 0.5000 | 1.000 | % | -2 to 2 | met on the schematic | model against schematic, extracted mrc_core | `agree` | 4 corners |"
        "| Frequency change at a fixed code from 1.62 V to 1.98 V | 1.690 | 1.690 | 1.690 | % | -2 to 2 | met on the schematic (stretch) |"
        "| Self-checking bench of the trim search around the oscillator model, failed checks | at most 0 | `sar_tb` | the trim logic bench is not built in this case |"
        "| ss_hot | 3.486 | 3.500 | 5.638 | 5.700 | -0.4000 | 8.967 | 9.000 | 1.705 | 1.316 |"
        "| ss_hot | 2 | 8.010 | 7.950 | 0.7547 | 49.92 | 113.0 |"
        "| Oscillation within this time of enable, every corner | 1.800 | 2.100 | 1.550 | 2.050 | us | `osc` |"
        "came 1.800 us after EN against the limit of 3 us"
        "moves by -30.49% from ss_cold to ss_hot"
        "| frequency at code 63 | at least 8.5 | 8.4755 | 16.422 | MHz | fs_hot | missed on the schematic |"
        "agree with the values tables that make corners left in corners for the corners runs"
        "| `model` | an open item that is no row |"
        "![Frequency against code](datasheet_frequency_code.png)"
        "![Start-up of CLKOUT from EN](datasheet_startup.png)"
        "![Frequency after trim](datasheet_trim.png)"
        "![Drawn MRC-C core](../layout.png)"
        "  EN --> oscillator --> CLKOUT"
    } {
        if {[string first $wanted $document] < 0} {
            lappend problems "no \"$wanted\""
        }
    }
    if {![string match "Generated by *" $document]} {
        lappend problems "the document does not start with its generator"
    }
    if {[regexp {\|[ \t]*\|} $document]} {
        lappend problems "a table cell is blank"
    }
    foreach name {frequency_code startup trim} {
        set image [file join $folder doc datasheet_$name.png]
        if {![file isfile $image]} {
            lappend problems "no $image"
            continue
        }
        set channel [open $image rb]
        if {[read $channel 8] ne "\x89PNG\r\n\x1a\n"} {
            lappend problems "$image is not a PNG"
        }
        close $channel
    }
    if {![string match "datasheet: wrote doc/datasheet.md *" $output]} {
        lappend problems "printed \"$output\""
    }
    report end_to_end [join $problems "; "]
}

# each case edits a fresh copy, and the generator must fail with its message,
# print nothing on stdout and leave the previous document alone
proc edit {folder path from to} {
    set path [file join $folder $path]
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "edit: no \"$from\" in $path"
    }
    set channel [open $path wb]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc cut_lines {folder path pattern} {
    set path [file join $folder $path]
    set channel [open $path rb]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -glob $lines $pattern]
    if {[llength $kept] == [llength $lines]} {
        error "cut_lines: no line of $path matches $pattern"
    }
    set channel [open $path wb]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

set failures {
    missing_values {file delete run/spec/values.csv} {} "values table run/spec/values.csv is missing"
    garbled_value {edit . run/spec/values.csv ",7.9,MHz," ",7.9O,MHz,"} {} "is not a number"
    truncated_values {edit . run/spec/values.csv "restart,ss_cold,2.0,us,schematic\r\n" "restart,ss_cold,2.0,us,schematic"} {} "truncated"
    unknown_corner {edit . run/spec/values.csv "range_low,ss_cold," "range_low,ss_warm,"} {} "names corner ss_warm"
    missing_corner {cut_lines . run/spec/values.csv "range_low,ss_cold,*"} {} "row range_low has values at"
    unit_changed {edit . run/spec/values.csv ",us,schematic" ",ms,schematic"} {} "is in \"ms\""
    row_unknown {edit . run/spec/values.csv "range_low,tt," "range_lo,tt,"} {} "row range_lo is not in the configuration"
    status_disagrees {cut_lines . run/spec/values.csv "freq_trimmed,*"} {} "row freq_trimmed is \"met on the schematic\""
    trim_pending {
        cut_lines . run/spec/values.csv "freq_trimmed,*"
        edit . run/spec/table.md "| at least 7.76, at most 8.24 | 7.8 | MHz | ff_cold sample 3 | 7.8 | 8.2 | met on the schematic |" "| at least 7.76, at most 8.24 |  | MHz |  |  |  | not measured |"
        edit . pending "model " "telrix:spec:freq_trimmed the trim bench is not built in this case\nmodel "
    } {} "the trim plot needs row freq_trimmed (trim.freq_model_mhz), which the values table lacks (it stands in the pending list"
    not_pending {edit . pending "telrix:spec:logic_bench" "telrix:spec:logic_reset"} {} "row logic_bench has no value in run/spec/values.csv and does not stand in pending"
    table_row_missing {cut_lines . run/spec/table.md "| Oscillation within this time of an enable*"} {} "has no line for row restart"
    table_garbled {edit . run/spec/table.md "| 7.8 | MHz | ff_cold sample 3 |" "| 7.8 | MHz |"} {} "expected 8 cells"
    missing_sweep {file delete run/spec/sweep/ss_hot/sweep.csv} {} "model sweep run/spec/sweep/ss_hot/sweep.csv is missing"
    short_sweep {cut_lines . run/spec/sweep/ss_hot/sweep.csv "17,*"} {} "holds 63 codes"
    missing_waveform {file delete run/spec/osc/tt/osc.txt} {} "no such file"
    garbled_waveform {edit . run/spec/osc/tt/osc.txt " 1.8000000000e+00 " " 1.8OOOOOOOOOe+00 "} {} "non-numeric field"
    short_waveform {
        cut_lines . run/spec/osc/tt/osc.txt " 3.*e-06 *"
        cut_lines . run/spec/osc/tt/osc.txt " 4.*e-06 *"
    } {} "before the 3.2 us that the plot shows"
    missing_post {file delete run/spec/osc/ss_cold/post.log} {} "figures of a run run/spec/osc/ss_cold/post.log is missing"
    post_disagrees {edit . run/spec/osc/tt/post.log "freq_mhz = 7.90000" "freq_mhz = 7.95000"} {} "prints freq_mhz = 7.95"
    missing_run {file delete -force run/spec/range/ff_cold} {} "its run run/spec/range/ff_cold is missing"
    netlist_header {edit . run/spec/agree/tt/cells.spice "bench agree" "bench osc"} {} "does not start with \"* The cells of bench agree\""
    garbled_report {edit . run/report.json "\"verdict\": \"OPEN\"" "\"verdict\" \"OPEN\""} {} "is not readable JSON"
    partial_report {edit . run/report.json "OPEN" "PARTIAL"} {} "partial run"
    stale_corners {edit . corners/corners/spec/values.csv "16.422" "16.9"} {} "rerun make corners"
    corners_not_report {edit . corners.md "Generated by tcl/corners_report.tcl" "Written by hand"} {} "does not start with the line of tcl/corners_report.tcl"
    limit_missing {edit . limits.toml "max = 3.0\n" ""} {} "row startup has no max, which the datasheet draws"
    missing_layout {file delete layout.png} {} "layout picture layout.png is missing"
    missing_diagram {edit . readme.md "## Block diagram" "## Blocks"} {} "has no section Block diagram"
    missing_plot_script {} {-scripts none} "plot script none/frequency_code.gp is missing"
    unknown_option {} {-colour red} "unknown option -colour"
}
foreach {name change extra fragment} $failures {
    set folder [fresh $name]
    set here [pwd]
    cd $folder
    if {[catch {eval [string map [list "edit . " "edit $folder " "cut_lines . " "cut_lines $folder "] $change]} message]} {
        cd $here
        report fail_$name "the edit failed: $message"
        continue
    }
    cd $here
    file mkdir [file join $folder doc]
    set channel [open [file join $folder doc datasheet.md] w]
    puts $channel previous
    close $channel
    lassign [run_generator $folder $extra] status output errors
    set channel [open [file join $folder doc datasheet.md]]
    set previous [string trim [read $channel]]
    close $channel
    if {$status != 1} {
        report fail_$name "exit $status, expected a failure with \"$fragment\""
    } elseif {[string first $fragment $errors] < 0} {
        report fail_$name "failed with \"$errors\", expected \"$fragment\""
    } elseif {$output ne ""} {
        report fail_$name "failed as expected but printed \"$output\""
    } elseif {$previous ne "previous"} {
        report fail_$name "failed as expected but rewrote doc/datasheet.md"
    } else {
        report fail_$name ""
    }
}

file delete -force $scratch
puts "datasheet: $passed passed, $failed failed"
exit [expr {$failed > 0}]
