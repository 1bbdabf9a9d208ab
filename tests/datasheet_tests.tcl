#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set case [file join $root tests cases datasheet]
set generator [file join $root tcl datasheet.tcl]
set pending [file join $root signoff pending]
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

proc read_all {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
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

# number display and limits
report show_digits [same [lmap value {7.89583 50.0274 0.5161033 16.422 113 -0.11 0 1.5e-5 -30.488 tt} {datasheet::show $value}] \
    {7.896 50.03 0.5161 16.42 113.0 -0.1100 0 1.5e-05 -30.49 tt}]
report limit_window [same [datasheet::limit {name a min 7.76 max 8.24}] "7.76 to 8.24"]
report limit_max [same [datasheet::limit {name a max 3.0}] "at most 3"]
report limit_min [same [datasheet::limit {name a min 0.0}] "at least 0"]
report limit_garbled [fails_with {datasheet::limit {name a max 3,0}} "not a number"]
report limit_none [fails_with {datasheet::limit {name a}} "has no limit"]
report cells_escaped [same [datasheet::cells {| a \| b | c |} here] {{a | b} c}]

# model sweep, written with the codes in reverse
set sweep [datasheet::read_sweep [file join $case run spec sweep tt sweep.csv]]
report sweep_order [same [expr {[dict get $sweep 0] < [dict get $sweep 32] && [dict get $sweep 32] < [dict get $sweep 63]}] 1]
set lines [split [string trim [read_all [file join $case run spec sweep tt sweep.csv]]] \n]
report sweep_short [fails_with {datasheet::read_sweep [scratch_file short.csv "[join [lrange $lines 0 end-1] \n]\n"]} "holds 63 codes"]
report sweep_garbled [fails_with {datasheet::read_sweep [scratch_file garbled.csv "[join [lreplace $lines 5 5 [string map {. O} [lindex $lines 5]]] \n]\n"]} "unparsed line"]
report sweep_truncated [fails_with {datasheet::read_sweep [scratch_file truncated.csv [join $lines \n]]} "truncated"]
report sweep_header [fails_with {datasheet::read_sweep [scratch_file header.csv "[join [lrange $lines 1 end] \n]\n"]} "expected code,freq_model_mhz"]
report sweep_missing [fails_with {datasheet::read_sweep [file join $scratch none.csv]} "is missing"]

# figures of a post script
report figures_garbled [fails_with {datasheet::read_figures [scratch_file post_garbled.log "freq_mhz = 7.9O\n"]} "unparsed line"]
report figures_read [same [datasheet::read_figures [scratch_file post.log "freq_mhz = 7.9\n* a comment\n"]] {freq_mhz 7.9}]

# the fill script on a copy of the case, with the project's template and pending list
proc run_generator {folder {extra {}}} {
    global generator root pending
    set here [pwd]
    cd $folder
    set options [list -config config.toml -run run -pending $pending -corners-doc corners.md \
        -template template.md -layout layout.png -scripts [file join $root plots] -work work \
        -doc doc/datasheet.md]
    set status 0
    if {[catch {exec [info nameofexecutable] $generator {*}$options {*}$extra 2> [file join $folder stderr]} output details]} {
        set status 1
        regsub {\n?child process exited abnormally$} $output "" output
        if {[lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
            set status -1
        }
    }
    cd $here
    return [list $status [string trim $output] [string trim [read_all [file join $folder stderr]]]]
}

proc fresh {name} {
    global case scratch root
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy $case $folder
    file copy [file join $root doc datasheet.in.md] [file join $folder template.md]
    return $folder
}

set folder [fresh good]
lassign [run_generator $folder] status output errors
if {$status != 0} {
    report end_to_end "exit $status: $errors"
} else {
    set document [read_all [file join $folder doc datasheet.md]]
    set problems {}
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " plus uncommitted changes"
    }
    foreach wanted [list \
        "from `signoff run config.toml` at commit $commit, whose verdict was SIGNOFF OPEN" \
        "The values are those of run/spec/values.csv" \
        "| schematic, extracted mrc_core | transistors in ngspice, mrc_core from its extracted layout" \
        "| model | the Verilog-A model in ngspice, its parameters fitted from the transistor run of the same corner and seed inside the same bench |" \
        "| Whole oscillator at the set code 32, typical corner | 7.900 | 7.900 | 7.900 | MHz | 7.5 to 8.5 | met on the schematic | schematic, extracted mrc_core | `osc.freq_mhz` |" \
        "| Frequency at code 0, every corner | 3.500 | 4.800 | 6.400 | MHz | at most 7.5 | met on the schematic | schematic, extracted mrc_core | `range.f_code0_mhz` |" \
        "| Frequency after trim, every corner and mismatch seed | 7.850 | 8.050 | 8.900 | MHz | 7.76 to 8.24 | missed on the schematic | model | `trim.freq_model_mhz` |" \
        "| Model frequency error against transistors at code 48, a prediction, every corner | -0.9000 | 0.7000 | 1.500 | % | -2 to 1.2 | missed on the schematic | model against schematic, extracted mrc_core | `agree.err_code48_pct` |" \
        "| Frequency change at a fixed code from 1.62 V to 1.98 V | 1.690 | 1.690 | 1.690 | % | -2 to 2 | met on the schematic (stretch) |" \
        "| Self-checking bench of the trim search around the oscillator model, failed checks | 0 | 0 | 0 |  | at most 0 | met | logic simulation | `sar_tb.failures` |" \
        "and these rows are met on the schematic, met on the schematic and missed on the schematic." \
        "| ss_hot | 3.486 | 3.500 | 5.638 | 5.700 | 8.967 | 9.000 | 1.705 | 1.316 |" \
        "| ff_cold | 0.9000 | 1.000 | 1.500 |" \
        "| ff_cold | 3 | 8.900 | 8.950 | -0.5587 | 50.23 | 112.9 |" \
        "| Oscillation within this time of enable, every corner | 1.800 | 2.100 | 1.550 | 2.050 | us | schematic, extracted mrc_core |" \
        "comes 1.800 us after EN, against a limit of at most 3 us" \
        "at 8.200 MHz at ss_cold and at 5.700 MHz at ss_hot" \
        "code 63 reaches 8.476 MHz, against a limit of at least 8.5 MHz" \
        "a mean of 8.011 MHz and a standard deviation of 0.2765 MHz" \
        "| frequency at code 63 | at least 8.5 | 8.4755 | 16.422 | MHz | fs_hot | missed on the schematic |" \
        "!\[Frequency against code\](datasheet_frequency_code.png)" \
    ] {
        if {[string first $wanted $document] < 0} {
            lappend problems "no \"$wanted\""
        }
    }
    if {[string first "\{\{" $document] >= 0 || [string match "*/tmp*" $document] || [string first $folder $document] >= 0} {
        lappend problems "a placeholder or a folder outside the project is left in the document"
    }
    if {[regexp -all {\| Duty cycle at the chosen code} $document] != 1} {
        lappend problems "the duty row is not in the characteristics table once"
    }
    foreach name {datasheet_frequency_code datasheet_startup datasheet_trim mrc_core_layout} {
        set image [file join $folder doc $name.png]
        if {![file isfile $image] || [string range [read_all $image] 0 7] ne "\x89PNG\r\n\x1a\n"} {
            lappend problems "no PNG $image"
        }
    }
    report end_to_end [join $problems "; "]

    # a missed row reads as missed in the opening
    set opening [lindex [split [string map [list "\n\n" \x01] $document] \x01] 2]
    report opening_missed [expr {[string match "*that row is missed on the schematic, with 7.850 to 8.900 MHz*their row is missed on the schematic*" $opening]
        && ![string match "*met*" $opening] ? "" : "the opening reads \"$opening\""}]

    # the open items are signoff/pending's rows, exactly
    set listed {}
    set section [string range $document [string first "## Open items" $document] end]
    foreach line [split $section \n] {
        if {[regexp {^\| `(\S+)` \| (.*) \|$} $line - key reason]} {
            lappend listed [list $key [string map {\\| |} $reason]]
        }
    }
    set rows {}
    foreach line [split [read_all $pending] \n] {
        if {[regexp {^(\S+)\s+(\S.*?)\s*$} $line - key reason] && [string index $key 0] ne "#"} {
            lappend rows [list $key $reason]
        }
    }
    report open_items [same $listed $rows]
}

# each case edits a fresh copy, and the fill script must fail with its
# message, print nothing on stdout and leave the previous document alone
proc edit {path from to} {
    set text [read_all $path]
    if {[string first $from $text] < 0} {
        error "edit: no \"$from\" in $path"
    }
    set channel [open $path wb]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc truncate {path} {
    set text [read_all $path]
    set channel [open $path wb]
    puts -nonewline $channel [string trimright $text \r\n]
    close $channel
}

proc cut_lines {path pattern} {
    set lines [split [read_all $path] \n]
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
    garbled_value {edit run/spec/values.csv ",7.9,MHz," ",7.9O,MHz,"} {} "unparsed line"
    truncated_values {truncate run/spec/values.csv} {} "truncated"
    unknown_corner {edit run/spec/values.csv "range_low,ss_cold," "range_low,ss_warm,"} {} "corner ss_warm is not in the configuration"
    missing_corner {cut_lines run/spec/values.csv "range_low,ss_cold,*"} {} "row range_low has no value at ss_cold"
    unit_changed {edit run/spec/values.csv ",us,schematic" ",ms,schematic"} {} "is in \"ms\""
    row_unknown {edit run/spec/values.csv "range_low,tt," "range_lo,tt,"} {} "row range_lo is not in the configuration"
    row_without_value {cut_lines run/spec/values.csv "agree_code16,*"} {} "row agree_code16 has no value in run/spec/values.csv"
    status_disagrees {edit run/spec/table.md "| 8.9 | MHz | ff_cold sample 3 | 7.85 | 8.9 | missed on the schematic |" "| 8.9 | MHz | ff_cold sample 3 | 7.85 | 8.9 | met on the schematic |"} {} "but a value lies outside 7.76 to 8.24"
    table_row_missing {cut_lines run/spec/table.md "| Oscillation within this time of an enable*"} {} "has no line for row restart"
    table_garbled {edit run/spec/table.md "| 8.9 | MHz | ff_cold sample 3 |" "| 8.9 | MHz |"} {} "unparsed line"
    missing_sweep {file delete run/spec/sweep/ss_hot/sweep.csv} {} "model sweep run/spec/sweep/ss_hot/sweep.csv is missing"
    short_sweep {cut_lines run/spec/sweep/ss_hot/sweep.csv "17,*"} {} "holds 63 codes"
    missing_waveform {file delete run/spec/osc/tt/osc.txt} {} "no such file"
    garbled_waveform {edit run/spec/osc/tt/osc.txt " 1.8000000000e+00 " " 1.8OOOOOOOOOe+00 "} {} "non-numeric field"
    short_waveform {
        cut_lines run/spec/osc/tt/osc.txt " 3.*e-06 *"
        cut_lines run/spec/osc/tt/osc.txt " 4.*e-06 *"
    } {} "ends before the 3.2 us that the plot shows"
    missing_post {file delete run/spec/osc/ss_cold/post.log} {} "figures of a run run/spec/osc/ss_cold/post.log is missing"
    garbled_report {edit run/report.json "\"verdict\": \"OPEN\"" "\"verdict\" \"OPEN\""} {} "holds no verdict of a whole run"
    partial_report {edit run/report.json "OPEN" "PARTIAL"} {} "holds no verdict of a whole run"
    corners_not_report {edit corners.md "Generated by tcl/corners_report.tcl" "Written by hand"} {} "does not start with the line of tcl/corners_report.tcl"
    corners_garbled {edit corners.md "| vdd_min_v | 1.5667 | 1.6441 |" "| vdd_min_v | 1.5667 |"} {} "unparsed line"
    corners_figure_missing {edit corners.md "| f_code63_mhz |" "| f_code_63_mhz |"} {} "the corner report has no figure range.f_code63_mhz@fs_hot"
    limit_missing {edit limits.toml "max = 3.0\n" ""} {} "row startup has no limit"
    missing_layout {file delete layout.png} {} "layout picture layout.png is missing"
    missing_pending {} {-pending none} "pending list none is missing"
    missing_plot_script {} {-scripts none} "plot script none/frequency_code.gp is missing"
    unknown_option {} {-colour red} "unknown option -colour"
    unknown_placeholder {edit template.md "{{run.commit}}" "{{run.branch}}"} {} "unknown placeholder {{run.branch}}"
    unknown_place {edit template.md "{{range_low@tt}}" "{{range_low@tt_hot}}"} {} "row range_low has no value at tt_hot"
    unclosed_placeholder {edit template.md "{{run.verdict}}" "\{\{run.verdict\}"} {} "unparsed placeholder"
    row_left_out {edit template.md "{{logic_reset.row}}\n" ""} {} "row logic_reset of the configuration appears nowhere in template.md"
    run_outside {file copy run ../outside_run} {-run ../outside_run} "lies outside the project root"
}
foreach {name change extra fragment} $failures {
    set folder [fresh $name]
    set here [pwd]
    cd $folder
    set problem [catch $change message]
    cd $here
    if {$problem} {
        report fail_$name "the edit failed: $message"
        continue
    }
    file mkdir [file join $folder doc]
    set channel [open [file join $folder doc datasheet.md] w]
    puts $channel previous
    close $channel
    lassign [run_generator $folder $extra] status output errors
    set previous [string trim [read_all [file join $folder doc datasheet.md]]]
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
