#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "corners_report: $message"
    exit 1
}

set usage "usage: corners_report.tcl -config FILE -out FOLDER -jobs N -doc FILE \[-reuse\]"
array set option {-config "" -out "" -jobs "" -doc "" -reuse 0}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set key [lindex $argv $index]
    if {$key eq "-reuse"} {
        set option(-reuse) 1
    } elseif {[info exists option($key)] && $index + 1 < [llength $argv]} {
        set option($key) [lindex $argv [incr index]]
    } else {
        fail $usage
    }
}
foreach key {-config -out -jobs -doc} {
    if {$option($key) eq ""} { fail $usage }
}
if {![string is integer -strict $option(-jobs)] || $option(-jobs) < 1} {
    fail "-jobs $option(-jobs) is not a core count"
}

# configuration tables
# Read only the tables that the runs need: [[corner]], [[bench]] and [[spec]].
# Each entry becomes a dict of its keys, strings unquoted and arrays as lists.
proc toml_value {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"} $text - inner]} { error "unclosed string $text" }
        return [subst -nocommands -novariables $inner]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        foreach {match inner} [regexp -all -inline {"((?:[^"\\]|\\.)*)"|[-+0-9.eE]+} $text] {
            lappend items [expr {[string index $match 0] eq "\"" ? $inner : $match}]
        }
        return $items
    }
    regsub {\s*#.*$} $text {} text
    return $text
}

proc read_config {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set tables {corner {} bench {} spec {}}
    set current ""
    set entry {}
    set pending ""
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        # arrays that run over several lines
        if {$pending ne ""} {
            append pending " " $line
            if {![string match *\]* $line]} { continue }
            set line $pending
            set pending ""
        } elseif {[regexp {^[\w-]+\s*=\s*\[[^\]]*$} $line]} {
            set pending $line
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line - name] || [regexp {^\[([^\]]+)\]$} $line - name]} {
            if {$current ne ""} { dict lappend tables $current $entry }
            set current [expr {[dict exists $tables $name] && [string match {\[\[*} $line] ? $name : ""}]
            set entry {}
            continue
        }
        if {$current ne "" && [regexp {^([\w-]+)\s*=\s*(.*)$} $line - key value]} {
            dict set entry $key [toml_value $value]
        }
    }
    if {$current ne ""} { dict lappend tables $current $entry }
    close $channel
    return $tables
}

set config [read_config $option(-config)]
set corners {}
foreach corner [dict get $config corner] { lappend corners [dict get $corner name] }
set benches {}
foreach bench [dict get $config bench] { lappend benches [dict get $bench name] }
if {[llength $corners] == 0 || [llength $benches] == 0} {
    fail "$option(-config) lists no corner or no bench"
}

# rows with samples and their benches
set sample_rows {}
set sample_benches {}
set plain_benches {}
foreach row [dict get $config spec] {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench ni $benches} { fail "row [dict get $row name] names bench $bench, which the configuration lacks" }
    if {![dict exists $row samples]} {
        lappend plain_benches $bench
        continue
    }
    lappend sample_rows $row
    if {$bench ni $sample_benches} { lappend sample_benches $bench }
}

# A command bench that only rows with samples name (the trim search) runs in
# its mismatch call alone, since each run of it simulates the whole oscillator
# several times over.
set corner_benches {}
foreach entry [dict get $config bench] {
    set bench [dict get $entry name]
    if {[dict exists $entry command] && $bench in $sample_benches && $bench ni $plain_benches} { continue }
    lappend corner_benches $bench
}

# runs
# Each signoff call gets its own folder; its log and exit status are kept
# beside it, so a failed call shows in the report instead of stopping it.
proc start_signoff {name arguments jobs} {
    global option calls
    set folder [file join $option(-out) $name]
    set log [file join $option(-out) $name.log]
    file mkdir $option(-out)
    set command [list signoff sim $option(-config) {*}$arguments -j $jobs --out $folder]
    puts "corners_report: [join $command]"
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    dict set calls $name [list $channel [clock seconds] $command [open $log w]]
    fileevent $channel readable [list finish_signoff $name]
}

proc finish_signoff {name} {
    global option calls running
    lassign [dict get $calls $name] channel start command log
    puts -nonewline $log [read $channel]
    if {![eof $channel]} { return }
    close $log
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} { set status 1 }
    }
    set file [open [file join $option(-out) $name.status] w]
    puts $file [list $status [expr {[clock seconds] - $start}] $command]
    close $file
    incr running -1
}

if {!$option(-reuse)} {
    # One call for each set of corners, with its rows' benches and their
    # largest sample count, since a call without --corner would also rerun
    # every plain row at every corner.
    set groups {}
    set group_benches {}
    foreach row $sample_rows {
        if {![dict exists $row corners]} {
            fail "row [dict get $row name] has samples but no corners"
        }
        set key [join [dict get $row corners] ,]
        set count [dict get $row samples]
        if {![dict exists $groups $key] || [dict get $groups $key] < $count} {
            dict set groups $key $count
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $group_benches $key] || $bench ni [dict get $group_benches $key]} {
            dict lappend group_benches $key $bench
        }
    }
    # Run the calls one after another, each on every core. Side by side on
    # fixed shares, the last whole-oscillator set ran on two cores alone while
    # the others idled.
    set queue [list corners [list {*}$corner_benches --corner [join $corners ,] --samples 0]]
    set number 0
    dict for {key count} $groups {
        lappend queue mismatch_[incr number] [list {*}[dict get $group_benches $key] --corner $key --samples $count]
    }
    set calls {}
    foreach {name arguments} $queue {
        set running 1
        start_signoff $name $arguments $option(-jobs)
        vwait running
    }
}

# mismatch calls, one folder each
set mismatch_folders [lsort [glob -nocomplain -type d -directory $option(-out) mismatch_*]]

# figures of one run folder
# A run counts as failed where its log is missing, ngspice reported an error
# or a failed measure, or it printed no figure at all. A deck logs to run.log,
# a command bench such as the trim search to command.log.
proc read_run {folder} {
    set figures {}
    set problems {}
    set run_log [file join $folder run.log]
    if {![file exists $run_log]} {
        set run_log [file join $folder command.log]
    }
    if {![file exists $run_log]} {
        return [list {} [list "no run.log or command.log"]]
    }
    foreach log [list $run_log [file join $folder post.log]] {
        if {![file exists $log]} { continue }
        set channel [open $log]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)} $line - name value]} {
                dict set figures $name $value
            } elseif {[regexp -nocase {^\s*error|failed!|aborted|^\s*fatal} $line]} {
                lappend problems [string trim $line]
            }
        }
        close $channel
    }
    if {[dict size $figures] == 0} { lappend problems "no figure printed" }
    return [list $figures $problems]
}

# call summaries
proc call_summary {name} {
    global option
    set status_file [file join $option(-out) $name.status]
    if {![file exists $status_file]} { return "" }
    set channel [open $status_file]
    set summary [read $channel]
    close $channel
    return $summary
}

# number formatting for the tables
proc show {value} {
    if {$value eq ""} { return "" }
    if {![string is double -strict $value]} { return $value }
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} { return 0 }
    if {$magnitude >= 1e5 || $magnitude < 1e-3} { return [format %.5g $value] }
    set digits [expr {max(0, 5 - int(floor(log10($magnitude))) - 1)}]
    return [format "%.${digits}f" $value]
}

proc table_row {cells} { return "| [join $cells { | }] |" }

# an expression would turn 7.0650 back into 7.065, so this takes an if
proc show_else {value word} {
    if {$value eq ""} { return $word }
    return [show $value]
}

# mean and sample standard deviation, or nothing below two values
proc spread {values} {
    set count [llength $values]
    if {$count < 2} { return {} }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# a figure, or an expression over figures, in each run that holds them all;
# each run is read in a scope of its own, so no figure leaks into the next
proc figure_values {runs expression} {
    set expression [regsub -all {[A-Za-z_]\w*} $expression {$&}]
    set values {}
    foreach figures $runs {
        if {![catch {apply {{figures expression} {dict with figures {}; expr $expression}} $figures $expression} value]} {
            lappend values $value
        }
    }
    return $values
}

# corner runs
set corner_folder [file join $option(-out) corners spec]
set corner_values {}
set mismatch_columns_max 40
# columns of the benches whose mismatch tables show a chosen few, and the note
# that says which
set mismatch_columns {
    comp {
        {offset_high_mv offset_low_mv offset_difference_mv vth_high_v vth_low_v delay_rise_ns delay_fall_ns
         delay_rise_slow_ns delay_fall_slow_ns delay_rise_fast_ns delay_fall_fast_ns}
        "The table leaves out the times of the crossings and decisions that the delays come from. The delays without a suffix are at 2 mV/ns, slow at 0.7 mV/ns and fast at 3.5 mV/ns."
    }
    trim {
        {code freq_model_mhz freq_tran_mhz err_chosen_pct tran_delay_code0_ns tran_delay_code63_ns}
        "The table shows the chosen code, the frequency after trim of the model and of the transistors, the model's error at the chosen code, and the delay in place at codes 0 and 63 from a threshold crossing to the turn of the ramp. The standard deviation of each corner is the spread of each figure."
    }
}
set lines {}
set errors {}
lappend lines "Generated by tcl/corners_report.tcl (make corners) from $option(-config) and its runs; do not edit."
lappend lines ""
lappend lines "# Corner and mismatch figures"
lappend lines ""
lappend lines "Every figure below comes from the schematic netlists of the cells, with the extracted layout of every cell that has a layout key in $option(-config) (mrc_core), simulated in ngspice with one thread a run by `signoff sim $option(-config)`. A run is the folder `[file join $option(-out) corners spec BENCH CORNER]` for the corners and `[file join $option(-out) mismatch_N spec BENCH CORNER_sample_K]` for the mismatch samples, each with its deck (run.sp) and log (run.log), or for a command bench such as the trim search its header (header.spice) and log (command.log). The corner runs have mismatch off; the mismatch runs draw it from the seed shown. A failed run shows as error in its column and in the list of failed runs at the end."
lappend lines ""

lappend lines "## Corners"
lappend lines ""
lappend lines [table_row {Corner Process "VDD (V)" "Temperature (C)" Resistors Capacitors}]
lappend lines [table_row {--- --- --- --- --- ---}]
foreach corner [dict get $config corner] {
    set cells [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    foreach key {res cap} {
        lappend cells [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typical"}]
    }
    lappend lines [table_row $cells]
}
lappend lines ""

# signoff calls
# signoff sim exits 1 where a row misses, which the rows' table shows, so
# only a status above 1 or a missing call counts as a failure here.
lappend lines "## Calls"
lappend lines ""
lappend lines [table_row {Call "Exit status" "Wall time (s)" Log}]
lappend lines [table_row {--- --- --- ---}]
foreach name [concat corners [lmap folder $mismatch_folders {file tail $folder}]] {
    set summary [call_summary $name]
    if {$summary eq ""} {
        if {$name eq "corners" || [llength $sample_benches] > 0} {
            lappend errors "the $name call left no status in $option(-out)"
        }
        continue
    }
    lassign $summary status seconds command
    lappend lines [table_row [list "`[join $command]`" $status $seconds [file join $option(-out) $name.log]]]
    if {$status > 1} {
        lappend errors "`[join $command]` exited with status $status, log [file join $option(-out) $name.log]"
    }
}
lappend lines ""

foreach bench $corner_benches {
    set deck ""
    foreach entry [dict get $config bench] {
        if {[dict get $entry name] eq $bench} {
            set deck [expr {[dict exists $entry deck] ? [dict get $entry deck] : [dict get $entry command]}]
        }
    }
    set order {}
    set values [dict create]
    foreach corner $corners {
        set folder [file join $corner_folder $bench $corner]
        lassign [read_run $folder] figures problems
        if {[llength $problems] > 0} {
            lappend errors "$bench at $corner, mismatch off ($folder): [join [lrange $problems 0 2] {; }]"
            dict set values $corner error 1
        }
        dict for {figure value} $figures {
            if {$figure ni $order} { lappend order $figure }
            dict set values $corner $figure $value
        }
    }
    lappend lines "## $bench"
    lappend lines ""
    lappend lines "Deck `$deck`, mismatch off, runs `[file join $corner_folder $bench CORNER]`."
    lappend lines ""
    lappend lines [table_row [list Figure {*}$corners]]
    lappend lines [table_row [lrepeat [expr {[llength $corners] + 1}] ---]]
    foreach figure $order {
        set cells [list $figure]
        foreach corner $corners {
            if {[dict exists $values $corner $figure]} {
                lappend cells [show [dict get $values $corner $figure]]
            } elseif {[dict exists $values $corner error]} {
                lappend cells error
            } else {
                lappend cells missing
                lappend errors "$bench at $corner, mismatch off: $figure missing"
            }
        }
        lappend lines [table_row $cells]
    }
    if {[llength $order] == 0} {
        lappend lines [table_row [list (none) {*}[lrepeat [llength $corners] error]]]
    }
    lappend lines ""
    dict set corner_values $bench $values
}

# mismatch runs
# signoff names a sample's folder CORNER_sample_N under the bench; the seed is
# read back from the deck's .option seed line, so the table shows what ran.
# Each run's figures stay in sample_runs(BENCH,CORNER) for the budget.
set named_figures [lmap row [dict get $config spec] {dict get $row figure}]
if {[llength $sample_rows] > 0} {
    lappend lines "## Mismatch"
    lappend lines ""
    lappend lines "Rows with samples, each run at its own corners with fixed seeds:"
    lappend lines ""
    lappend lines [table_row {Row Figure Samples Corners Statistic}]
    lappend lines [table_row {--- --- --- --- ---}]
    foreach row $sample_rows {
        set row_corners [expr {[dict exists $row corners] ? [join [dict get $row corners] {, }] : "all"}]
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "every sample"}]
        lappend lines [table_row [list [dict get $row name] [dict get $row figure] [dict get $row samples] $row_corners $statistic]]
    }
    lappend lines ""
    foreach bench $sample_benches {
        set runs {}
        foreach folder [concat {*}[lmap call $mismatch_folders {
            glob -nocomplain -type d -directory [file join $call spec $bench] *_sample_*
        }]] {
            regexp {^(.*)_sample_(\d+)$} [file tail $folder] - corner sample
            lappend runs [list [lsearch $corners $corner] $sample $corner $folder]
        }
        # lsort is a merge sort, so the second pass keeps the sample order
        set runs [lsort -integer -index 1 $runs]
        set runs [lsort -integer -index 0 $runs]
        if {[llength $runs] == 0} {
            lappend errors "$bench mismatch: no sample run under [file join $option(-out) mismatch_* spec $bench]"
            continue
        }
        set order {}
        set table {}
        foreach run $runs {
            lassign $run - sample corner folder
            set seed unknown
            foreach deck {run.sp header.spice} {
                if {![file exists [file join $folder $deck]]} { continue }
                set channel [open [file join $folder $deck]]
                regexp -line {^\.option\s+seed=(\d+)} [read $channel] - seed
                close $channel
                break
            }
            lassign [read_run $folder] figures problems
            if {[llength $problems] > 0} {
                lappend errors "$bench at $corner, seed $seed ($folder): [join [lrange $problems 0 2] {; }]"
            }
            dict for {figure value} $figures {
                if {$figure ni $order} { lappend order $figure }
            }
            lappend table [list $corner $seed [file tail $folder] $figures [llength $problems]]
            lappend sample_runs($bench,$corner) $figures
        }

        # a bench with chosen columns shows those, and one that prints every
        # code of the string the figures its rows name
        set shown $order
        set note ""
        if {[dict exists $mismatch_columns $bench]} {
            lassign [dict get $mismatch_columns $bench] shown note
            set note " $note"
            foreach figure $shown {
                if {$figure ni $order} { lappend order $figure }
            }
        } elseif {[llength $order] > $mismatch_columns_max} {
            set shown [lmap figure $order {expr {"$bench.$figure" in $named_figures ? $figure : [continue]}}]
            set note " The bench prints [llength $order] figures a run, of which the table shows the [llength $shown] that rows of $option(-config) name."
        }
        lappend lines "### $bench"
        lappend lines ""
        lappend lines "Runs `[file join $option(-out) mismatch_N spec $bench RUN]`, one row a run, with the mean and standard deviation of each corner's samples below them.$note"
        lappend lines ""
        lappend lines [table_row [list Corner Seed Run {*}$shown]]
        lappend lines [table_row [lrepeat [expr {[llength $shown] + 3}] ---]]
        foreach corner $corners {
            set count 0
            foreach entry $table {
                lassign $entry run_corner seed run figures failed
                if {$run_corner ne $corner} { continue }
                incr count
                set cells {}
                foreach figure $order {
                    if {[dict exists $figures $figure]} {
                        dict set cells $figure [show [dict get $figures $figure]]
                    } elseif {$failed} {
                        dict set cells $figure error
                    } else {
                        dict set cells $figure missing
                        lappend errors "$bench at $corner, seed $seed: $figure missing"
                    }
                }
                lappend lines [table_row [list $corner $seed $run {*}[lmap figure $shown {dict get $cells $figure}]]]
            }
            if {$count < 2} { continue }
            set means [list $corner mean ""]
            set deviations [list $corner "standard deviation" ""]
            foreach figure $shown {
                set statistics [spread [figure_values $sample_runs($bench,$corner) $figure]]
                lappend means [show [lindex $statistics 0]]
                lappend deviations [show [lindex $statistics 1]]
            }
            lappend lines [table_row $means]
            lappend lines [table_row $deviations]
        }
        lappend lines ""
    }
}

# mismatch budget
# The frequency law's constants and the targets are set here alone, and the
# text of the section is built from them.
set vin_v 0.4
set dvth_v 0.1
set sigma_target_pct {0 3.0 63 2.0}
set trim_window_mhz {7.76 8.24}
set trim_sigmas 4

# Each term is a block, a figure or an expression over one run's figures, and
# the sensitivity of ln f to it at codes 0 and 63: {relative S} takes S times
# the relative change, {relative S apart} the same outside the sum, offset
# the OTA's (g_N/G)/Vin and threshold -1/dVth. A term with neither is listed
# for the record.
set budget_terms {
    {ota_fd offset_chopped_mv offset offset}
    {ptat ip_ua {relative 1 apart} {relative 1 apart}}
    {dac6 vc1_minus_vc2_code0_mv {relative 1} {}}
    {dac6 vc1_minus_vc2_code32_mv {} {}}
    {dac6 vc1_minus_vc2_code63_mv {} {relative 1}}
    {mrc_core g_code0_usiemens {} {}}
    {mrc_core g_code32_usiemens {} {}}
    {mrc_core g_code63_usiemens {} {}}
    {mrc_core g_fixed_code0_usiemens {relative 1} {}}
    {mrc_core g_fixed_code63_usiemens {} {relative 1}}
    {comp offset_high_mv {} {}}
    {comp offset_low_mv {} {}}
    {comp offset_difference_mv threshold threshold}
    {ref_div threshold_ratio_pct {relative -1} {relative -1}}
}

# sensitivity of ln f in % of f per unit: {value unit}, or nothing where the
# mismatch-off run that it needs is missing; offsets are printed in mV
proc sensitivity {kind corner code} {
    global corner_values vin_v dvth_v
    switch -- [lindex $kind 0] {
        relative { return [list [lindex $kind 1] %/%] }
        threshold { return [list [expr {100.0 / ($dvth_v * 1e3)}] %/mV] }
        offset {
            set off [expr {[dict exists $corner_values mrc_core $corner] ? [dict get $corner_values mrc_core $corner] : {}}]
            if {![dict exists $off gn_code${code}_usiemens] || ![dict exists $off g_code${code}_usiemens]} { return {} }
            set ratio [expr {[dict get $off gn_code${code}_usiemens] / [dict get $off g_code${code}_usiemens]}]
            return [list [expr {100.0 * $ratio / ($vin_v * 1e3)}] %/mV]
        }
    }
    return {}
}

# corners where every block of the budget ran under mismatch, and those where
# only some did
set budget_benches [lsort -unique [lmap term $budget_terms {lindex $term 0}]]
set budget_corners {}
set partial_corners {}
foreach corner $corners {
    set present [lmap bench $budget_benches {expr {[info exists sample_runs($bench,$corner)] ? $bench : [continue]}}]
    if {[llength $present] == [llength $budget_benches]} {
        lappend budget_corners $corner
    } elseif {[llength $present] > 0} {
        lappend partial_corners [list $corner [join $present {, }]]
    }
}
if {[llength $budget_corners] > 0} {
    lassign $trim_window_mhz trim_low trim_high
    lappend lines "## Mismatch budget"
    lappend lines ""
    lappend lines "The frequency follows f = G (VC1 - VC2) Vin / (2 C dVth (1 + e)), with Vin = $vin_v V and dVth = $dvth_v V. For each block figure of the mismatch runs, the tables below give its mean and standard deviation at each corner and its share of the frequency's spread at codes 0 and 63, which is the sensitivity of ln f to the figure times its standard deviation. The sensitivities are these."
    lappend lines ""
    lappend lines [table_row {Block Figure "Sensitivity of ln f"}]
    lappend lines [table_row {--- --- ---}]
    lappend lines [table_row {ota_fd "chopped offset Vos" "(g_N/G)/Vin, with g_N/G = gn_codeN_usiemens / g_codeN_usiemens from the mrc_core bench with mismatch off at the same corner"}]
    lappend lines [table_row {ptat I_P "1 on its relative change"}]
    lappend lines [table_row {dac6 "VC1 - VC2" "1 on its relative change"}]
    lappend lines [table_row {mrc_core "G at fixed gates" "1 on its relative change"}]
    lappend lines [table_row {comp "offset at the lower threshold less that at the upper" "1/dVth"}]
    lappend lines [table_row {ref_div "threshold spacing over the reference span" "-1 on its relative change"}]
    lappend lines ""
    lappend lines "The dac6 bench runs on the real ptat, so its VC1 - VC2 holds the ptat's spread as well. The sum therefore takes dac6 alone, and the ptat's share stands in parentheses. The mrc_core bench takes the gates of its quad from the real regulator, ptat and string, so that G carries their spread too. The budget takes instead the G of a second quad in the same bench (g_fixed_codeN_usiemens), whose gates are held at the code's nominal levels, which leaves the quad's own spread. The comparator's offset moves both thresholds alike to first order, so only the difference of its two offsets changes dVth. The comp bench prints that difference, the offset at the lower threshold less that at the upper, as offset_difference_mv from the trip points of the one instance whose delays it measures. The conductances on the string, both comparator offsets and the figures at code 32 are listed for the record and enter no sum. Where a mean under mismatch departs from its value with mismatch off by more than its standard error, the column Mismatch off gives that value."
    if {[llength $partial_corners] > 0} {
        lappend lines ""
        lappend lines "At the corners below only some blocks ran under mismatch. Their figures stand in the tables of the mismatch runs above and enter no budget."
        lappend lines ""
        lappend lines [table_row {Corner "Blocks run under mismatch"}]
        lappend lines [table_row {--- ---}]
        foreach entry $partial_corners { lappend lines [table_row $entry] }
    }
    lappend lines ""
    set summary {}
    foreach corner $budget_corners {
        lappend lines "### Budget at $corner"
        lappend lines ""
        lappend lines [table_row {Block Figure Samples Mean "Standard deviation" "Mismatch off" "Sensitivity at code 0" "Sensitivity at code 63" "Share at code 0 (%)" "Share at code 63 (%)"}]
        lappend lines [table_row [lrepeat 10 ---]]
        set squares {0 0.0 63 0.0}
        set complete {0 1 63 1}
        foreach term $budget_terms {
            lassign $term bench label
            set runs [expr {[info exists sample_runs($bench,$corner)] ? $sample_runs($bench,$corner) : {}}]
            set values [figure_values $runs $label]
            set statistics [spread $values]
            set count [llength $values]
            set off ""
            if {[dict exists $corner_values $bench $corner]} {
                set off [figure_values [list [dict get $corner_values $bench $corner]] $label]
            }
            set cells [list $bench $label $count]
            if {[llength $statistics] == 0} {
                lappend cells "not run" "" ""
            } else {
                lassign $statistics mean deviation
                set shifted [expr {$off ne "" && abs($mean - $off) > $deviation / sqrt($count)}]
                lappend cells [show $mean] [show $deviation] [show [expr {$shifted ? $off : ""}]]
            }
            set shares {}
            foreach code {0 63} kind [lrange $term 2 3] {
                if {$kind eq ""} {
                    lappend cells ""
                    lappend shares ""
                    continue
                }
                set factor [sensitivity $kind $corner $code]
                lappend cells [expr {$factor eq "" ? "not run" : "[format %.3g [lindex $factor 0]] [lindex $factor 1]"}]
                if {$factor eq "" || [llength $statistics] == 0} {
                    if {"apart" ni $kind} { dict set complete $code 0 }
                    lappend shares "not run"
                    continue
                }
                set share [expr {abs([lindex $factor 0]) * $deviation}]
                if {[lindex $factor 1] eq "%/%"} {
                    set share [expr {100.0 * $share / abs($mean)}]
                }
                if {"apart" in $kind} {
                    lappend shares ([show $share])
                } else {
                    dict set squares $code [expr {[dict get $squares $code] + $share ** 2}]
                    lappend shares [show $share]
                }
            }
            lappend lines [table_row [concat $cells $shares]]
        }
        set sums {}
        foreach code {0 63} {
            set sum [expr {[dict get $complete $code] ? sqrt([dict get $squares $code]) : ""}]
            dict set summary $corner $code budget $sum
            lappend sums [show_else $sum incomplete]
        }
        lappend lines [table_row [list all "root-sum-square of the shares" "" "" "" "" "" "" {*}$sums]]
        lappend lines ""
    }

    lappend lines "### Against the whole oscillator"
    lappend lines ""
    lappend lines "The blocks' root-sum-square stands beside the whole oscillator's standard deviation of ln f, from the range bench's f_code0_mhz and f_code63_mhz under mismatch at the same corner. The target for that deviation is at most [dict get $sigma_target_pct 0]% at code 0 and [dict get $sigma_target_pct 63]% at code 63. The trim range needs the mean at code 0 plus $trim_sigmas standard deviations to lie at most $trim_high MHz, and the mean at code 63 less $trim_sigmas to lie at least $trim_low MHz. Each status judges the whole oscillator where its runs exist, and says where they do not."
    lappend lines ""
    lappend lines [table_row [list Corner Code "Blocks' root-sum-square (%)" "Whole oscillator (%)" "Whole-oscillator samples" "Target (%)" Status "Mean (MHz)" "Mean and $trim_sigmas sigma (MHz)" "Trim range (MHz)" Status]]
    lappend lines [table_row [lrepeat 11 ---]]
    foreach corner $budget_corners {
        foreach code {0 63} {
            set budget [dict get $summary $corner $code budget]
            set target [dict get $sigma_target_pct $code]
            set runs [expr {[info exists sample_runs(range,$corner)] ? $sample_runs(range,$corner) : {}}]
            set frequencies [figure_values $runs f_code${code}_mhz]
            set logarithms [lmap value $frequencies {expr {$value > 0 ? log($value) : [continue]}}]
            set statistics [spread $frequencies]
            set measured [lindex [spread $logarithms] 1]
            set limit [expr {$code == 0 ? "at most $trim_high" : "at least $trim_low"}]
            if {$measured ne ""} {
                set measured [expr {100.0 * $measured}]
                set status [expr {$measured <= $target ? "met" : "missed"}]
                lassign $statistics mean deviation
                set edge [expr {$code == 0 ? $mean + $trim_sigmas * $deviation : $mean - $trim_sigmas * $deviation}]
                set trim_met [expr {$code == 0 ? $edge <= $trim_high : $edge >= $trim_low}]
                set cells [list [show $measured] [llength $frequencies] $target $status [show $mean] [show $edge] $limit [expr {$trim_met ? "met" : "missed"}]]
            } else {
                set status "whole oscillator not run"
                if {$budget ne ""} {
                    set status "blocks [expr {$budget <= $target ? "met" : "missed"}], $status"
                }
                set cells [list "not run" [llength $frequencies] $target $status "" "" $limit "not run"]
            }
            lappend lines [table_row [list $corner $code [show_else $budget incomplete] {*}$cells]]
        }
    }
    lappend lines ""
}

# rows judged by signoff
foreach name [concat corners [lmap folder $mismatch_folders {file tail $folder}]] {
    set table [file join $option(-out) $name spec table.md]
    if {![file exists $table]} { continue }
    set channel [open $table]
    set text [string trim [read $channel]]
    close $channel
    if {[llength [split $text \n]] <= 2} { continue }
    lappend lines "## Rows judged in the $name runs"
    lappend lines ""
    lappend lines "The table of `[file join $option(-out) $name spec table.md]`, as signoff wrote it."
    lappend lines ""
    lappend lines $text
    lappend lines ""
}

lappend lines "## Failed runs"
lappend lines ""
if {[llength $errors] == 0} {
    lappend lines "Every run printed its figures with no ngspice error."
} else {
    foreach error $errors { lappend lines "- $error" }
}

set channel [open $option(-doc) w]
puts $channel [join $lines \n]
close $channel
puts "corners_report: wrote $option(-doc), [llength $errors] failed runs or figures"
if {[llength $errors] > 0} { exit 1 }
