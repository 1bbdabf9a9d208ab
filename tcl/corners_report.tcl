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
foreach row [dict get $config spec] {
    if {![dict exists $row samples]} { continue }
    lappend sample_rows $row
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench ni $benches} { fail "row [dict get $row name] names bench $bench, which the configuration lacks" }
    if {$bench ni $sample_benches} { lappend sample_benches $bench }
}

# runs
# Each signoff call gets its own folder; its log and exit status are kept
# beside it, so a failed call shows in the report instead of stopping it. The
# calls run side by side and share the cores, so the mismatch seeds do not wait
# for the corners.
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
    # One call for each set of corners with its largest sample count, since a
    # call without --corner would also rerun every plain row at every corner.
    set groups {}
    foreach row $sample_rows {
        if {![dict exists $row corners]} {
            fail "row [dict get $row name] has samples but no corners"
        }
        set key [join [dict get $row corners] ,]
        set count [dict get $row samples]
        if {![dict exists $groups $key] || [dict get $groups $key] < $count} {
            dict set groups $key $count
        }
    }
    set calls_count [expr {1 + [dict size $groups]}]
    set share [expr {max(1, ($option(-jobs) + $calls_count - 1) / $calls_count)}]
    set calls {}
    set running $calls_count
    start_signoff corners [list {*}$benches --corner [join $corners ,] --samples 0] $share
    set number 0
    dict for {key count} $groups {
        start_signoff mismatch_[incr number] [list {*}$sample_benches --corner $key --samples $count] $share
    }
    while {$running > 0} {
        vwait running
    }
}

# mismatch calls, one folder each
set mismatch_folders [lsort [glob -nocomplain -type d -directory $option(-out) mismatch_*]]

# figures of one run folder
# A run counts as failed where its log is missing, ngspice reported an error
# or a failed measure, or it printed no figure at all.
proc read_run {folder} {
    set figures {}
    set problems {}
    set run_log [file join $folder run.log]
    if {![file exists $run_log]} {
        return [list {} {no run.log}]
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

# corner runs
set corner_folder [file join $option(-out) corners spec]
set lines {}
set errors {}
lappend lines "Generated by tcl/corners_report.tcl (make corners) from $option(-config) and its runs; do not edit."
lappend lines ""
lappend lines "# Corner and mismatch figures"
lappend lines ""
lappend lines "Every figure below comes from the schematic netlists of the cells, with the extracted layout of every cell that has a layout key in $option(-config) (mrc_core), simulated in ngspice with one thread a run by `signoff sim $option(-config)`. A run is the folder `[file join $option(-out) corners spec BENCH CORNER]` for the corners and `[file join $option(-out) mismatch_N spec BENCH CORNER_sample_K]` for the mismatch samples, each with its deck (run.sp) and log (run.log). The corner runs have mismatch off; the mismatch runs draw it from the seed shown. A failed run shows as error in its column and in the list of failed runs at the end."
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

foreach bench $benches {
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
}

# mismatch runs
# signoff names a sample's folder CORNER_sample_N under the bench; the seed is
# read back from the deck's .option seed line, so the table shows what ran.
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
            if {[file exists [file join $folder run.sp]]} {
                set channel [open [file join $folder run.sp]]
                regexp -line {^\.option\s+seed=(\d+)} [read $channel] - seed
                close $channel
            }
            lassign [read_run $folder] figures problems
            if {[llength $problems] > 0} {
                lappend errors "$bench at $corner, seed $seed ($folder): [join [lrange $problems 0 2] {; }]"
            }
            dict for {figure value} $figures {
                if {$figure ni $order} { lappend order $figure }
            }
            lappend table [list $corner $seed [file tail $folder] $figures [llength $problems]]
        }
        lappend lines "### $bench"
        lappend lines ""
        lappend lines "Runs `[file join $option(-out) mismatch_N spec $bench RUN]`, one row a run, with the mean and standard deviation of each corner's samples below them."
        lappend lines ""
        lappend lines [table_row [list Corner Seed Run {*}$order]]
        lappend lines [table_row [lrepeat [expr {[llength $order] + 3}] ---]]
        foreach corner $corners {
            set count 0
            foreach entry $table {
                lassign $entry run_corner seed run figures failed
                if {$run_corner ne $corner} { continue }
                incr count
                set cells [list $corner $seed $run]
                foreach figure $order {
                    if {[dict exists $figures $figure]} {
                        lappend cells [show [dict get $figures $figure]]
                        dict lappend samples($corner) $figure [dict get $figures $figure]
                    } elseif {$failed} {
                        lappend cells error
                    } else {
                        lappend cells missing
                        lappend errors "$bench at $corner, seed $seed: $figure missing"
                    }
                }
                lappend lines [table_row $cells]
            }
            if {$count < 2} { continue }
            set means [list $corner mean ""]
            set deviations [list $corner "standard deviation" ""]
            foreach figure $order {
                set values [expr {[dict exists $samples($corner) $figure] ? [dict get $samples($corner) $figure] : {}}]
                if {[llength $values] < 2} {
                    lappend means "" ; lappend deviations ""
                    continue
                }
                set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
                set squares 0.0
                foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
                lappend means [show $mean]
                lappend deviations [show [expr {sqrt($squares / ([llength $values] - 1))}]]
            }
            lappend lines [table_row $means]
            lappend lines [table_row $deviations]
        }
        array unset samples
        lappend lines ""
    }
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
