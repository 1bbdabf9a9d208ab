#!/usr/bin/env tclsh

package require Tcl 8.6
package require csv
package require json

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable usage "usage: datasheet.tcl \[-config FILE\] \[-run FOLDER\] \[-pending FILE\] \[-corners-doc FILE\] \[-corners-run FOLDER\] \[-readme FILE\] \[-layout PNG\] \[-scripts FOLDER\] \[-work FOLDER\] \[-doc FILE\] \[-images FOLDER\]"
    variable defaults {
        -config      signoff/telrix.toml
        -run         build/signoff/telrix
        -pending     signoff/pending
        -corners-doc doc/corners.md
        -corners-run build/corners
        -readme      README.md
        -layout      doc/mrc_core_layout.png
        -scripts     plots
        -work        build/datasheet
        -doc         doc/datasheet.md
        -images      doc
    }

    # source of each figure, first match wins
    variable sources {
        sweep.*             model
        trim.freq_model_mhz model
        trim.t_cal_us       model
        agree.*             comparison
        trim.err_chosen_pct comparison
        trim.duty_pct       transistors
        trim.freq_tran_mhz  transistors
        osc.*               transistors
        range.*             transistors
        stb.*               transistors
        supply.*            transistors
        sar_tb.*            logic
        flow.*              flow
    }

    # order of the characteristics table; other rows follow in the configuration's order
    variable row_order {
        main_typ main_trimmed freq_trimmed range_low range_high step_max monotonic
        duty idd supply_stretch startup restart startup_period startup_pulse
        startup_bias cal_time agree_mid agree_chosen stb_dm stb_cm stb_ldo stb_ptat
        logic_bench logic_reset flow_violations flow_setup flow_hold
    }

    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable typical tt
}

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

# expr would rewrite a number such as 1.80, so the value is returned as written
proc datasheet::field {entry key default} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

proc datasheet::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc datasheet::read_file {path what} {
    if {![file isfile $path]} {
        fail "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $what $path ($channel)"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$what $path is empty"
    }
    return $text
}

# text lines of a table file, which must end with a line end
proc datasheet::table_lines {path what} {
    set text [read_file $path $what]
    if {[string index $text end] ne "\n"} {
        fail "$what $path is truncated, its last line has no line end"
    }
    return [lmap line [split [string trimright $text \n] \n] {string trimright $line \r}]
}

# configuration
# Only [[corner]], [[bench]] and [[spec]] are kept, each entry a dict of its
# keys with strings unquoted and arrays as lists. A top-level include is read
# in place, as signoff adds included files up.
proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text - inner]} {
            fail "unreadable string $text"
        }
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

proc datasheet::read_config {path {depth 0}} {
    if {$depth > 4} {
        fail "configuration $path: includes nest more than four deep"
    }
    set tables {corner {} bench {} spec {}}
    set section ""
    set current ""
    set entry {}
    set pending ""
    set number 0
    foreach line [split [read_file $path configuration] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # arrays that run over several lines
        if {$pending ne ""} {
            append pending " " $line
            if {![string match *\]* $line]} {
                continue
            }
            set line $pending
            set pending ""
        } elseif {[regexp {^[\w-]+\s*=\s*\[[^\]]*$} $line]} {
            set pending $line
            continue
        }
        if {[regexp {^\[\[([\w.-]+)\]\]$} $line - name] || [regexp {^\[([\w.-]+)\]$} $line - name]} {
            if {$current ne ""} {
                dict lappend tables $current $entry
            }
            set section $name
            set current [expr {[dict exists $tables $name] && [string match {\[\[*} $line] ? $name : ""}]
            set entry {}
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line - key value]} {
            fail "configuration $path, line $number: unreadable line \"$line\""
        }
        if {$section eq "" && $key eq "include"} {
            set included [read_config [toml_value $value] [expr {$depth + 1}]]
            foreach name {corner bench spec} {
                dict set tables $name [concat [dict get $tables $name] [dict get $included $name]]
            }
        } elseif {$current ne ""} {
            dict set entry $key [toml_value $value]
        }
    }
    if {$pending ne ""} {
        fail "configuration $path: an array is not closed"
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    if {$depth == 0} {
        check_config $path $tables
    }
    return $tables
}

proc datasheet::check_config {path tables} {
    foreach {table keys} {corner {name process vdd temp} spec {name figure} bench {name}} {
        set names {}
        foreach entry [dict get $tables $table] {
            foreach key $keys {
                if {![dict exists $entry $key]} {
                    fail "configuration $path: a \[\[$table\]\] entry has no $key"
                }
            }
            set name [dict get $entry name]
            if {$name in $names} {
                fail "configuration $path: two \[\[$table\]\] entries are named $name"
            }
            lappend names $name
        }
    }
    if {[llength [dict get $tables corner]] == 0} {
        fail "configuration $path names no corner"
    }
    foreach corner [dict get $tables corner] {
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                fail "configuration $path: corner [dict get $corner name] has $key \"[dict get $corner $key]\""
            }
        }
    }
}

# signoff's values table
proc datasheet::read_values {path} {
    set lines [table_lines $path "values table"]
    set head [lindex $lines 0]
    if {$head ne "row,where,value,unit,netlist"} {
        fail "values table $path: line 1 is \"$head\", expected row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "values table $path, line $number: expected 5 fields in \"$line\""
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            fail "values table $path, line $number: empty field in \"$line\""
        }
        if {![is_number $value]} {
            fail "values table $path, line $number: value \"$value\" of row $row is not a number"
        }
        lappend values [dict create row $row where $where value [expr {double($value)}] unit $unit netlist $netlist]
    }
    if {[llength $values] == 0} {
        fail "values table $path holds no value"
    }
    return $values
}

# corner, sample and run folder of a place in the values table
# signoff writes "CORNER" or "CORNER sample K" and names the run folder with
# every other character than a word character, dot, plus or minus made "_".
proc datasheet::parse_where {where corners} {
    if {![regexp {^([\w.+-]+?)(?:[ _]sample[ _](\d+))?$} $where - corner sample]} {
        fail "unknown place \"$where\""
    }
    if {$corner ni $corners} {
        fail "place \"$where\" names corner $corner, which the configuration lacks"
    }
    set folder $corner
    if {$sample ne ""} {
        append folder _sample_ $sample
    }
    return [list $corner $sample $folder]
}

proc datasheet::expected_folders {row corners} {
    set folders {}
    set samples [field $row samples 0]
    foreach corner [field $row corners $corners] {
        if {$samples > 0} {
            for {set k 1} {$k <= $samples} {incr k} {
                lappend folders ${corner}_sample_$k
            }
        } else {
            lappend folders $corner
        }
    }
    return $folders
}

# values of each row, checked against the configuration
proc datasheet::group_values {values rows corners path} {
    set known {}
    foreach row $rows {
        dict set known [dict get $row name] $row
    }
    set grouped {}
    foreach value $values {
        set name [dict get $value row]
        if {![dict exists $known $name]} {
            fail "values table $path: row $name is not in the configuration"
        }
        set row [dict get $known $name]
        if {[dict get $value unit] ne [field $row unit ""]} {
            fail "values table $path: row $name is in \"[dict get $value unit]\", the configuration gives \"[field $row unit {}]\""
        }
        if {[catch {parse_where [dict get $value where] $corners} place]} {
            fail "values table $path, row $name: $place"
        }
        lassign $place corner sample folder
        dict lappend grouped $name [dict merge $value [dict create corner $corner sample $sample folder $folder]]
    }
    dict for {name entries} $grouped {
        set wanted [lsort [expected_folders [dict get $known $name] $corners]]
        set found [lsort [lmap entry $entries {dict get $entry folder}]]
        if {$found ne $wanted} {
            fail "values table $path: row $name has values at [join $found {, }], expected [join $wanted {, }]"
        }
        set netlists [lsort -unique [lmap entry $entries {dict get $entry netlist}]]
        if {[llength $netlists] != 1} {
            fail "values table $path: row $name names netlists [join $netlists {, }]"
        }
    }
    return $grouped
}

# least, typical and greatest of a row's values
# Typical is the value at the typical corner, or the mean of its samples.
proc datasheet::statistics {entries typical} {
    set numbers [lmap entry $entries {dict get $entry value}]
    set middle [lmap entry $entries {
        expr {[dict get $entry corner] eq $typical ? [dict get $entry value] : [continue]}
    }]
    set typ ""
    if {[llength $middle] > 0} {
        set typ [expr {[tcl::mathop::+ {*}$middle] / double([llength $middle])}]
    }
    return [list [tcl::mathfunc::min {*}$numbers] $typ [tcl::mathfunc::max {*}$numbers]]
}

# cells of a markdown table row; "\|" stands inside a cell
proc datasheet::split_row {line} {
    set marked [string map [list "\\|" \x01] [string trim $line]]
    if {![regexp {^\|(.*)\|$} $marked - inner]} {
        fail "not a table row: \"$line\""
    }
    return [lmap cell [split $inner |] {string map [list \x01 |] [string trim $cell]}]
}

# signoff's table of judged rows
proc datasheet::read_status {path} {
    variable table_header
    set lines [table_lines $path "rows table"]
    if {[lindex $lines 0] ne $table_header || ![string match {|---|*} [lindex $lines 1]]} {
        fail "rows table $path does not start with signoff's header"
    }
    set entries {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {split_row $line} cells] || [llength $cells] != 8} {
            fail "rows table $path, line $number: expected 8 cells in \"$line\""
        }
        lappend entries [dict create about [lindex $cells 0] limit [lindex $cells 1] \
            worst [lindex $cells 2] unit [lindex $cells 3] where [lindex $cells 4] \
            least [lindex $cells 5] greatest [lindex $cells 6] status [lindex $cells 7]]
    }
    return $entries
}

# status of each row, matched by its about text, in order where two share one
proc datasheet::row_statuses {rows entries path} {
    set used {}
    set statuses {}
    foreach row $rows {
        set about [field $row about [dict get $row name]]
        set found -1
        set index 0
        foreach entry $entries {
            if {[dict get $entry about] eq $about && $index ni $used} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            fail "rows table $path has no line for row [dict get $row name] (\"$about\"), so it is not a run of this configuration"
        }
        lappend used $found
        dict set statuses [dict get $row name] [dict get [lindex $entries $found] status]
    }
    return $statuses
}

# open items, a key and its reason a line; an empty list is allowed
proc datasheet::read_pending {path} {
    if {![file isfile $path]} {
        fail "pending list $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set items {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line - key reason]} {
            fail "pending list $path: \"$line\" has no reason"
        }
        dict set items $key $reason
    }
    return $items
}

proc datasheet::read_verdict {path} {
    set text [read_file $path "sign-off report"]
    if {[catch {json::json2dict $text} report]} {
        fail "sign-off report $path is not readable JSON"
    }
    if {![dict exists $report verdict] || [dict get $report verdict] ni {PASS OPEN FAIL PARTIAL}} {
        fail "sign-off report $path holds no verdict"
    }
    if {[dict get $report verdict] eq "PARTIAL"} {
        fail "sign-off report $path is of a partial run (--only), and the datasheet needs a whole signoff run"
    }
    return [dict get $report verdict]
}

# cells that a run took from their layout
proc datasheet::extracted_cells {path bench} {
    set lines [split [read_file $path "netlist of a run"] \n]
    if {[string trim [lindex $lines 0]] ne "* The cells of bench $bench"} {
        fail "netlist of a run $path does not start with \"* The cells of bench $bench\""
    }
    set cells {}
    foreach line $lines {
        if {[regexp {^\* (\S+), extracted by \S} $line - cell]} {
            lappend cells $cell
        }
    }
    return [lsort -unique $cells]
}

# figures that a post script printed, "name = number" a line
proc datasheet::read_figures {path} {
    set figures {}
    foreach line [split [read_file $path "figures of a run"] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line - name value]} {
            continue
        }
        if {![is_number $value]} {
            fail "figures of a run $path: $name is \"$value\", not a number"
        }
        if {[dict exists $figures $name]} {
            fail "figures of a run $path: $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc datasheet::figure_of {path name} {
    set figures [read_figures $path]
    if {![dict exists $figures $name]} {
        fail "figures of a run $path: no $name"
    }
    return [dict get $figures $name]
}

# model frequency at every code, in code order
proc datasheet::read_sweep {path} {
    set lines [table_lines $path "model sweep"]
    if {[lmap name [split [lindex $lines 0] ,] {string trim $name}] ne {code freq_model_mhz}} {
        fail "model sweep $path: line 1 is \"[lindex $lines 0]\", expected code,freq_model_mhz"
    }
    set frequency {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [lmap value [split $line ,] {string trim $value}]
        if {[llength $fields] != 2} {
            fail "model sweep $path, line $number: expected 2 fields in \"$line\""
        }
        lassign $fields code value
        if {![string is digit -strict $code] || $code > 63} {
            fail "model sweep $path, line $number: code \"$code\" is not one of 0 to 63"
        }
        set code [scan $code %d]
        if {![is_number $value] || $value <= 0} {
            fail "model sweep $path, line $number: frequency \"$value\" is not a positive number"
        }
        if {[dict exists $frequency $code]} {
            fail "model sweep $path, line $number: code $code appears twice"
        }
        dict set frequency $code [expr {double($value)}]
    }
    if {[dict size $frequency] != 64} {
        fail "model sweep $path holds [dict size $frequency] codes, expected 64"
    }
    return [lmap code [lsort -integer [dict keys $frequency]] {dict get $frequency $code}]
}

# rows that make corners judged, from doc/corners.md
proc datasheet::read_corners_doc {path} {
    variable table_header
    set lines [split [read_file $path "corner report"] \n]
    if {![string match "Generated by tcl/corners_report.tcl*" [lindex $lines 0]]} {
        fail "corner report $path does not start with the line of tcl/corners_report.tcl"
    }
    set calls {}
    set failed {}
    set section ""
    set call ""
    foreach line $lines {
        if {[regexp {^## (.*)$} $line - heading]} {
            set section $heading
            set call ""
            regexp {^Rows judged in the (\S+) runs$} $heading - call
            if {$call ne ""} {
                dict set calls $call {}
            }
            continue
        }
        if {$call ne "" && [string match |* $line]} {
            if {$line eq $table_header || [string match {|---|*} $line]} {
                continue
            }
            set cells [split_row $line]
            if {[llength $cells] != 8} {
                fail "corner report $path: expected 8 cells in \"$line\""
            }
            dict lappend calls $call $cells
        } elseif {$section eq "Failed runs" && [regexp {^- (.*)$} $line - item]} {
            lappend failed $item
        }
    }
    if {[dict size $calls] == 0} {
        fail "corner report $path has no section of judged rows"
    }
    dict for {call rows} $calls {
        if {[llength $rows] == 0} {
            fail "corner report $path: the $call runs have an empty table"
        }
    }
    return [dict create calls $calls failed $failed]
}

# The report's table must be the one of the values that make corners left,
# matched row by row in order; a mismatch means one of them is stale.
proc datasheet::check_corners_values {call rows values doc path} {
    set order {}
    set numbers {}
    foreach value $values {
        set name [dict get $value row]
        if {$name ni $order} {
            lappend order $name
        }
        dict lappend numbers $name [dict get $value value]
    }
    set measured [lmap row $rows {expr {[lindex $row 7] eq "not measured" ? [continue] : $row}}]
    if {[llength $measured] != [llength $order]} {
        fail "$doc lists [llength $measured] measured rows for the $call runs and $path holds [llength $order]; rerun make corners so that both come from one run"
    }
    foreach row $measured name $order {
        set least [tcl::mathfunc::min {*}[dict get $numbers $name]]
        set greatest [tcl::mathfunc::max {*}[dict get $numbers $name]]
        foreach {shown value} [list [lindex $row 5] $least [lindex $row 6] $greatest] {
            if {![is_number $shown] || abs($shown - $value) > 1e-4 * abs($value) + 1e-12} {
                fail "$doc gives \"[lindex $row 0]\" of the $call runs from [lindex $row 5] to [lindex $row 6], and $path holds $name from [format %.5g $least] to [format %.5g $greatest]; rerun make corners so that both come from one run"
            }
        }
    }
}

# corners that differ in temperature alone, coldest first
proc datasheet::temperature_pairs {corners} {
    set pairs {}
    foreach cold $corners {
        foreach hot $corners {
            set same 1
            foreach key {process vdd res cap} {
                if {[field $cold $key typical] ne [field $hot $key typical]} {
                    set same 0
                }
            }
            if {$same && [dict get $cold temp] < [dict get $hot temp]} {
                lappend pairs [list $cold $hot]
            }
        }
    }
    return $pairs
}

proc datasheet::source_kind {figure} {
    variable sources
    foreach {pattern kind} $sources {
        if {[string match $pattern $figure]} {
            return $kind
        }
    }
    fail "the source of figure $figure (model, transistors or logic) is not known to the datasheet"
}

# netlist words for transistor figures
proc datasheet::netlist_label {netlist extracted} {
    switch -- $netlist {
        schematic {
            if {[llength $extracted] == 0} {
                return schematic
            }
            return "schematic, extracted [join $extracted {, }]"
        }
        configured - layout {
            return "extracted layout"
        }
        default {
            fail "unknown netlist \"$netlist\" in the values table"
        }
    }
}

proc datasheet::source_meaning {label} {
    switch -glob -- $label {
        schematic {
            return "transistors in ngspice, every cell from its xschem schematic with junction areas and estimated wire loads"
        }
        "schematic, extracted *" {
            regsub {^schematic, extracted } $label {} cells
            return "transistors in ngspice, $cells from its extracted layout and the other cells from their xschem schematics, as the netlist of each run shows"
        }
        "extracted layout" {
            return "transistors in ngspice, every cell from its extracted layout"
        }
        model {
            return "the Verilog-A model, with its parameters fitted from that corner's block benches on transistors"
        }
        "model against *" {
            return "the model's frequency error against the transistors, on the same netlists"
        }
        "logic simulation" {
            return "the trim logic in its own testbench, with no process corner"
        }
        "OpenROAD flow" {
            return "the trim logic through the kit's stock flow"
        }
    }
    fail "no meaning for source $label"
}

proc datasheet::source_label {kind netlist extracted} {
    switch -- $kind {
        model       { return model }
        comparison  { return "model against [netlist_label $netlist $extracted]" }
        transistors { return [netlist_label $netlist $extracted] }
        logic       { return "logic simulation" }
        flow        { return "OpenROAD flow" }
    }
}

proc datasheet::limit_text {row} {
    set words {}
    foreach key {min max} {
        if {[dict exists $row $key]} {
            if {![string is double -strict [dict get $row $key]]} {
                fail "row [dict get $row name] has $key \"[dict get $row $key]\""
            }
            set $key [format %g [dict get $row $key]]
        }
    }
    if {[info exists min] && [info exists max]} {
        return "$min to $max"
    } elseif {[info exists min]} {
        return "at least $min"
    } elseif {[info exists max]} {
        return "at most $max"
    }
    return none
}

# four significant digits
proc datasheet::show {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1e5 || $magnitude < 1e-3} {
        return [format %.4g $value]
    }
    set digits [expr {max(0, 3 - int(floor(log10($magnitude))))}]
    return [format "%.${digits}f" $value]
}

proc datasheet::parameter {row} {
    set about [field $row about [dict get $row name]]
    regsub {\s*\([^()]*\)$} $about {} about
    return [string map {| \\|} $about]
}

proc datasheet::table_row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::table {header rows} {
    set lines [list [table_row $header] [table_row [lrepeat [llength $header] ---]]]
    foreach row $rows {
        lappend lines [table_row $row]
    }
    return [join $lines \n]
}

proc datasheet::relative_path {file directory} {
    set target [file split [file normalize $file]]
    set base [file split [file normalize $directory]]
    set common 0
    while {$common < [llength $base] && $common < [llength $target] - 1
           && [lindex $base $common] eq [lindex $target $common]} {
        incr common
    }
    return [file join {*}[lrepeat [expr {[llength $base] - $common}] ..] {*}[lrange $target $common end]]
}

proc datasheet::block_diagram {path} {
    set lines [split [read_file $path readme] \n]
    set start [lsearch -exact $lines "## Block diagram"]
    if {$start < 0} {
        fail "readme $path has no section Block diagram"
    }
    set open -1
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[string match "#*" $line]} {
            break
        }
        if {[string match "```*" $line]} {
            if {$open < 0} {
                set open $i
            } else {
                return [join [lrange $lines $open $i] \n]
            }
        }
    }
    fail "readme $path has no drawing under Block diagram"
}

proc datasheet::write_data {path blocks} {
    set channel [open $path w]
    puts $channel [join [lmap block $blocks {join $block \n}] "\n\n\n"]
    close $channel
}

# One gnuplot run a plot. Any word on stderr fails it, since gnuplot only warns
# of a data file with no valid point and still writes an empty frame.
proc datasheet::plot {script output strings numbers} {
    if {![file isfile $script]} {
        fail "plot script $script is missing"
    }
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set assignments [list "output='[string map {' ''} $output]'"]
    foreach {name value} $strings {
        lappend assignments "$name='[string map {' ''} $value]'"
    }
    foreach {name value} $numbers {
        if {![string is double -strict $value]} {
            fail "plot $script: $name is \"$value\", not a number"
        }
        lappend assignments "$name=$value"
    }
    file delete $output
    if {[catch {exec gnuplot -e [join $assignments {; }] $script} message]} {
        fail "gnuplot failed on $script: [string trim $message]"
    }
    if {![file isfile $output] || [file size $output] < 1000} {
        fail "gnuplot wrote no image $output from $script"
    }
    set channel [open $output rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        fail "gnuplot wrote $output from $script, which is not a PNG"
    }
}

proc datasheet::parse_options {arguments} {
    variable defaults
    variable usage
    set options $defaults
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail "unknown option $key\n$usage"
        }
        dict set options $key $value
    }
    return $options
}

proc datasheet::row_of_figure {rows figure} {
    foreach row $rows {
        if {[dict get $row figure] eq $figure} {
            return $row
        }
    }
    fail "the configuration has no row of figure $figure"
}

proc datasheet::values_of_figure {rows grouped figure pending why} {
    set row [row_of_figure $rows $figure]
    set name [dict get $row name]
    if {![dict exists $grouped $name]} {
        set reason ""
        if {[dict exists $pending "telrix:spec:$name"]} {
            set reason " (it stands in the pending list: [dict get $pending telrix:spec:$name])"
        }
        fail "$why needs row $name ($figure), which the values table lacks$reason"
    }
    set result {}
    foreach entry [dict get $grouped $name] {
        dict set result [dict get $entry folder] [dict get $entry value]
    }
    return $result
}

# a limit that a plot draws or the text quotes
proc datasheet::bar {row key} {
    if {![dict exists $row $key]} {
        fail "row [dict get $row name] has no $key, which the datasheet draws"
    }
    set value [dict get $row $key]
    if {![string is double -strict $value]} {
        fail "row [dict get $row name] has $key \"$value\""
    }
    return $value
}

# every configured row, measured or standing in the pending list
proc datasheet::characteristics {rows grouped statuses pending spec_folder corners} {
    variable row_order
    variable typical
    set names [lmap row $rows {dict get $row name}]
    set ordered [concat [lmap name $row_order {expr {$name in $names ? $name : [continue]}}] \
        [lmap name $names {expr {$name in $row_order ? [continue] : $name}}]]
    set measured {}
    set unmeasured {}
    set labels {}
    foreach name $ordered {
        set row [lindex $rows [lsearch -exact $names $name]]
        set figure [dict get $row figure]
        set bench [lindex [split $figure .] 0]
        set kind [source_kind $figure]
        if {![dict exists $grouped $name]} {
            lappend unmeasured [list [parameter $row] [limit_text $row] `$bench` [dict get $pending telrix:spec:$name]]
            continue
        }
        set entries [dict get $grouped $name]
        set extracted {}
        foreach entry $entries {
            set folder [file join $spec_folder $bench [dict get $entry folder]]
            if {![file isdirectory $folder]} {
                fail "row $name has a value at [dict get $entry where], but its run $folder is missing"
            }
            lappend extracted {*}[extracted_cells [file join $folder cells.spice] $bench]
        }
        set extracted [lsort -unique $extracted]
        lassign [statistics $entries $typical] least typ greatest
        set typ_text "no $typical run"
        if {$typ ne ""} {
            set typ_text [show $typ]
        }
        set row_corners [field $row corners $corners]
        set runs "[llength $row_corners] corners"
        if {[llength $row_corners] == 1} {
            set runs "[lindex $row_corners 0] only"
        }
        if {[field $row samples 0] > 0} {
            append runs " x [dict get $row samples] samples"
        }
        set label [source_label $kind [dict get [lindex $entries 0] netlist] $extracted]
        dict set labels $figure $label
        lappend measured [list [parameter $row] [show $least] $typ_text [show $greatest] \
            [field $row unit ""] [limit_text $row] [dict get $statuses $name] $label `$bench` $runs]
    }
    return [dict create measured $measured unmeasured $unmeasured labels $labels]
}

# model sweep and transistor points at each corner
proc datasheet::frequency_data {rows grouped pending spec_folder corners} {
    variable typical
    set tables {}
    foreach {name figure} {
        range_low range.f_code0_mhz range_high range.f_code63_mhz agree_mid agree.err_mid_pct
        step_max sweep.step_max_pct step_min sweep.step_min_pct
    } {
        dict set tables $name [values_of_figure $rows $grouped $figure $pending "the frequency plot and its table"]
    }
    set sweep_blocks {}
    set point_blocks {}
    set table_rows {}
    set middle {}
    foreach corner $corners {
        dict for {name values} $tables {
            if {![dict exists $values $corner]} {
                fail "the frequency table needs $name at $corner, which the values table lacks"
            }
            set $name [dict get $values $corner]
        }
        set model [read_sweep [file join $spec_folder sweep $corner sweep.csv]]
        # code 32 on transistors at every corner comes from the osc run, which main_typ judges at tt alone
        dict set middle $corner [figure_of [file join $spec_folder osc $corner post.log] freq_mhz]
        set block [list "# $corner, model"]
        set code 0
        foreach value $model {
            lappend block "$code $value"
            incr code
        }
        lappend sweep_blocks $block
        lappend point_blocks [list "# $corner, transistors" "0 $range_low" "32 [dict get $middle $corner]" "63 $range_high"]
        lappend table_rows [list $corner [show [lindex $model 0]] [show $range_low] \
            [show [lindex $model 32]] [show [dict get $middle $corner]] [show $agree_mid] \
            [show [lindex $model 63]] [show $range_high] [show $step_max] [show $step_min]]
    }
    set main_typ [values_of_figure $rows $grouped osc.freq_mhz $pending "the frequency plot"]
    if {[dict exists $main_typ $typical]} {
        set judged [dict get $main_typ $typical]
        if {abs($judged - [dict get $middle $typical]) > 1e-4 * abs($judged)} {
            fail "osc at $typical prints freq_mhz = [dict get $middle $typical] in [file join $spec_folder osc $typical post.log], and the values table holds [show $judged]"
        }
    }
    return [dict create sweep $sweep_blocks points $point_blocks rows $table_rows middle $middle \
        low [bar [row_of_figure $rows range.f_code0_mhz] max] high [bar [row_of_figure $rows range.f_code63_mhz] min]]
}

# EN, CLKOUT and the PTAT voltage at the typical corner, from EN to past the limit
proc datasheet::startup_data {rows grouped pending spec_folder corner_entries} {
    variable typical
    set corners [lmap corner $corner_entries {dict get $corner name}]
    set vdd [dict get [lindex $corner_entries [lsearch -exact $corners $typical]] vdd]
    set startup [values_of_figure $rows $grouped osc.t_start_us $pending "the start-up plot"]
    set limit [bar [row_of_figure $rows osc.t_start_us] max]
    set path [file join $spec_folder osc $typical osc.txt]
    if {[catch {
        set waveform [measure::read_table $path]
        set times [measure::scale $waveform]
        set enable [measure::column $waveform v(en)]
        set clock [measure::column $waveform v(clkout)]
        set bias [measure::column $waveform bias]
    } message]} {
        fail "start-up waveform: $message"
    }
    set t_en [lindex [measure::crossings $times $enable [expr {$vdd / 2.0}] rise] 0]
    if {$t_en eq ""} {
        fail "start-up waveform $path: v(en) never rises"
    }
    set from [expr {max(-0.2, ([lindex $times 0] - $t_en) * 1e6)}]
    set to [expr {$limit + 0.2}]
    set span [expr {([lindex $times end] - $t_en) * 1e6}]
    if {$span < $to} {
        fail "start-up waveform $path ends [show $span] us after EN, before the [format %g $to] us that the plot shows"
    }
    set block {"# time from EN (us), EN (V), CLKOUT (V), voltage across R_P (mV)"}
    foreach t $times e $enable c $clock b $bias {
        set relative [expr {($t - $t_en) * 1e6}]
        if {$relative >= $from && $relative <= $to} {
            lappend block [format "%.6g %.6g %.6g %.6g" $relative $e $c [expr {$b * 1e3}]]
        }
    }
    return [dict create block $block from $from to $to vdd $vdd limit $limit start [dict get $startup $typical]]
}

# frequency after trim at every corner and sample, with the table's other figures
proc datasheet::trim_data {rows grouped pending corners} {
    set tables {}
    foreach {name figure why} {
        model trim.freq_model_mhz plot transistors trim.freq_tran_mhz plot error trim.err_chosen_pct table
        duty trim.duty_pct table time trim.t_cal_us table
    } {
        dict set tables $name [values_of_figure $rows $grouped $figure $pending "the trim $why"]
    }
    set trim_row [row_of_figure $rows trim.freq_model_mhz]
    set block {"# position, model (MHz), transistors (MHz)"}
    set table_rows {}
    set shown {}
    foreach corner $corners {
        set folders [lsort -dictionary [lmap folder [dict keys [dict get $tables model]] {
            expr {[string match ${corner}_sample_* $folder] ? $folder : [continue]}
        }]]
        if {[llength $folders] == 0} {
            continue
        }
        lappend shown $corner
        set k 0
        foreach folder $folders {
            incr k
            dict for {name values} $tables {
                if {![dict exists $values $folder]} {
                    fail "the trim table has $folder from the model but no $name there"
                }
                set $name [dict get $values $folder]
            }
            set position [expr {[llength $shown] + 0.6 * ($k - ([llength $folders] + 1) / 2.0) / [llength $folders]}]
            lappend block [format "%.4f %s %s" $position $model $transistors]
            regexp {_sample_(\d+)$} $folder - sample
            lappend table_rows [list $corner $sample [show $model] [show $transistors] [show $error] [show $duty] [show $time]]
        }
    }
    return [dict create block $block rows $table_rows corners $shown row $trim_row \
        low [bar $trim_row min] high [bar $trim_row max] time_limit [bar [row_of_figure $rows trim.t_cal_us] max]]
}

proc datasheet::main {arguments} {
    variable typical

    set options [parse_options $arguments]
    dict with options {}
    set spec_folder [file join ${-run} spec]

    # configuration and run
    set config [read_config ${-config}]
    set corner_entries [dict get $config corner]
    set corners [lmap corner $corner_entries {dict get $corner name}]
    if {$typical ni $corners} {
        fail "configuration ${-config} has no corner $typical"
    }
    set rows [dict get $config spec]
    set verdict [read_verdict [file join ${-run} report.json]]
    set values_path [file join $spec_folder values.csv]
    set table_path [file join $spec_folder table.md]
    set grouped [group_values [read_values $values_path] $rows $corners $values_path]
    set statuses [row_statuses $rows [read_status $table_path] $table_path]
    set pending [read_pending ${-pending}]
    foreach row $rows {
        set name [dict get $row name]
        set measured [dict exists $grouped $name]
        if {$measured == ([dict get $statuses $name] eq "not measured")} {
            fail "row $name is \"[dict get $statuses $name]\" in $table_path but has [expr {$measured ? {} : {no }}]values in $values_path"
        }
        if {!$measured && ![dict exists $pending telrix:spec:$name]} {
            fail "row $name has no value in $values_path and does not stand in ${-pending}"
        }
    }

    # sections
    set characteristics [characteristics $rows $grouped $statuses $pending $spec_folder $corners]
    set frequency [frequency_data $rows $grouped $pending $spec_folder $corners]
    set startup [startup_data $rows $grouped $pending $spec_folder $corner_entries]
    set trim [trim_data $rows $grouped $pending $corners]

    # make corners
    set corners_doc [read_corners_doc ${-corners-doc}]
    set checked {}
    dict for {call call_rows} [dict get $corners_doc calls] {
        set path [file join ${-corners-run} $call spec values.csv]
        if {[file exists $path]} {
            check_corners_values $call $call_rows [read_values $path] ${-corners-doc} $path
            lappend checked $call
        }
    }

    # drawn core and block diagram
    if {![file isfile ${-layout}]} {
        fail "layout picture ${-layout} is missing (make layout draws it)"
    }
    set diagram [block_diagram ${-readme}]

    # plots, drawn in the work folder and copied beside the document at the end
    file mkdir ${-work}
    foreach {name blocks} [list sweep [dict get $frequency sweep] points [dict get $frequency points] \
            startup [list [dict get $startup block]] trim [list [dict get $trim block]]] {
        write_data [file join ${-work} $name.dat] $blocks
    }
    plot [file join ${-scripts} frequency_code.gp] [file join ${-work} datasheet_frequency_code.png] \
        [list sweep [file join ${-work} sweep.dat] points [file join ${-work} points.dat] corners [join $corners]] \
        [list low [dict get $frequency low] high [dict get $frequency high]]
    plot [file join ${-scripts} startup.gp] [file join ${-work} datasheet_startup.png] \
        [list data [file join ${-work} startup.dat]] \
        [list xstart [dict get $startup from] xstop [dict get $startup to] start [dict get $startup start] \
            limit [dict get $startup limit] vdd [dict get $startup vdd]]
    plot [file join ${-scripts} trimmed.gp] [file join ${-work} datasheet_trim.png] \
        [list data [file join ${-work} trim.dat] corners [join [dict get $trim corners]]] \
        [list low [dict get $trim low] high [dict get $trim high]]

    set doc_folder [file dirname ${-doc}]
    set images {}
    foreach name {frequency_code startup trim} {
        dict set images $name [relative_path [file join ${-images} datasheet_$name.png] $doc_folder]
    }
    dict set images layout [relative_path ${-layout} $doc_folder]
    set document [compose $options [dict create verdict $verdict corners $corner_entries \
        rows $rows grouped $grouped pending $pending characteristics $characteristics \
        frequency $frequency startup $startup trim $trim corners_doc $corners_doc \
        checked $checked diagram $diagram images $images]]

    # outputs only once every input has been read and every plot drawn
    file mkdir ${-images} $doc_folder
    foreach name {frequency_code startup trim} {
        file copy -force [file join ${-work} datasheet_$name.png] [file join ${-images} datasheet_$name.png]
    }
    set channel [open ${-doc}.new w]
    puts -nonewline $channel $document
    close $channel
    file rename -force ${-doc}.new ${-doc}
    puts "datasheet: wrote ${-doc} with [llength [dict get $characteristics measured]] measured rows, [llength [dict get $characteristics unmeasured]] rows not measured, and three plots in ${-images}"
}

proc datasheet::compose {options facts} {
    variable typical
    dict with options {}
    dict with facts {}
    set spec_folder [file join ${-run} spec]
    set labels [dict get $characteristics labels]
    set middle [dict get $frequency middle]
    set corner_names [lmap corner $corners {dict get $corner name}]
    set text {}

    lappend text "Generated by tcl/datasheet.tcl (make datasheet) from ${-config} and its sign-off run in ${-run}, ${-corners-doc} and ${-corners-run}; do not edit."
    lappend text ""
    lappend text "# Telrix 8 MHz self-calibrating relaxation oscillator"
    lappend text ""
    lappend text "Telrix is a relaxation oscillator for SKY130 that provides the fast system clock of automotive and industrial microcontrollers. At power-up a successive-approximation search sets its 6-bit code against a 1 MHz reference clock, which brings CLKOUT within 3% of 8.000 MHz. The oscillator then runs free on 1.62 to 1.98 V from -40 to 125 C."
    lappend text ""
    lappend text "A fully differential MRC-C integrator ramps between two thresholds taken from the reference pins. A continuous-time comparator watches the positive integrator output, and at each crossing it reverses, through transmission gates, the reference applied to the MOS resistive circuit and selects the other threshold. The MOS resistive circuit is a Czarnul quad of four nfet_01v8_lvt devices whose conductance is linear in VC1 - VC2. A 6-bit res_high_po string DAC with geometric taps sets VC2, so each code step raises the frequency by a near-constant ratio. A PTAT current down the string makes VC1 - VC2 follow absolute temperature, which offsets much of the fall of the quad's mobility with temperature, and a regulator holds the top of the string at 1.55 V whatever the supply. A chopper inside the OTA turns the OTA's offset into a frequency shift, which the trim removes, instead of a duty-cycle error."
    lappend text ""
    lappend text "When EN is low the bias is removed, the integrating capacitors are shorted and CLKOUT is held low. After EN rises, CLKOUT stays low for about 2 us while the references settle and then starts with a whole pulse at the settled rate."
    lappend text ""

    lappend text "## Block diagram"
    lappend text ""
    lappend text $diagram
    lappend text ""
    lappend text [table {Block Function} {
        {mrc_core "Czarnul quad in one common-centroid row with a dummy at each end, and the two integrating capacitors of cap_mim_m3_1, about 3 pF a side"}
        {ota_fd "two-stage Miller OTA with a pfet_01v8_lvt input pair, resistive-sense common-mode feedback, an input and first-stage chopper, and reset switches"}
        {comp "continuous-time comparator with two preamplifiers and no hysteresis"}
        {sw_ref "reference gates with break-before-make, and threshold gates"}
        {ref_div "res_high_po divider with taps at 5/8, 1/2 and 3/8 of the references"}
        {ptat "PTAT current source of two pnp_05v5 at 1 to 8 with an amplifier-forced loop and start-up"}
        {dac_ldo "regulator for the string top at 1.55 V"}
        {dac6 "res_high_po string with a fixed VC1 tap, 64 geometric VC2 taps and a transmission-gate tree"}
        {bias "IBIAS mirror to every block and to the start timer, gated by EN"}
        {outbuf "inverter chain to Q, QB and CLKOUT, with the start gate that holds CLKOUT low after EN"}
    }]
    lappend text ""
    lappend text "The MRC-C core is drawn in Magic by layout/mrc_core.tcl and checked by `signoff run signoff/mrc_core.toml`. The other cells are schematics."
    lappend text ""
    lappend text "!\[Drawn MRC-C core\]([dict get $images layout])"
    lappend text ""

    lappend text "## Pins"
    lappend text ""
    lappend text [table {Pin Direction Level Function} {
        {"VDD, VSS" supply "1.62 to 1.98 V" "single 1.8 V domain"}
        {VREFP in "0.55 V" "upper reference, from a 100 ohm source"}
        {VREFN in "0.15 V" "lower reference, from a 100 ohm source"}
        {IBIAS in "10 uA into the pin" "bias of the OTA, comparator, regulator and PTAT amplifier"}
        {EN in CMOS "high runs the oscillator, low stops it and holds CLKOUT low"}
        {CODE[5:0] in CMOS "trim code, the frequency rises with the code"}
        {CLKOUT out CMOS "clock, drives 50 fF and a sky130_fd_sc_hd__clkbuf_4 input"}
    }]
    lappend text ""
    lappend text "The trim search, telrix_trim, is a separate logic block with these ports:"
    lappend text ""
    lappend text [table {Port Direction Function} {
        {clk_ref in "1 MHz reference clock"}
        {rst_n in "reset, low active"}
        {en in "the oscillator's EN; the search is held in reset while it is low"}
        {osc in "CLKOUT of the oscillator"}
        {code[5:0] out "trim code, to CODE[5:0]"}
        {done out "high once the search has ended with a count in every window"}
    }]
    lappend text ""

    lappend text "## Operating conditions"
    lappend text ""
    lappend text [table {Parameter Value Unit} {
        {"Supply voltage VDD" "1.62 to 1.98, 1.8 typical" V}
        {"Temperature" "-40 to 125, 27 typical" C}
        {"VREFP" 0.55 V}
        {"VREFN" 0.15 V}
        {"Source resistance of each reference, at most" 100 ohm}
        {"IBIAS" 10 uA}
        {"CLKOUT load capacitance, with a sky130_fd_sc_hd__clkbuf_4 input" 50 fF}
        {"Trim reference clock clk_ref" 1 MHz}
    }]
    lappend text ""
    lappend text "Every figure is judged at these corners of process, supply and temperature:"
    lappend text ""
    set corner_rows {}
    foreach corner $corners {
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [field $corner res typical] [field $corner cap typical]]
    }
    lappend text [table {Corner Process "VDD (V)" "Temperature (C)" Resistors Capacitors} $corner_rows]
    lappend text ""

    lappend text "## Electrical characteristics"
    lappend text ""
    lappend text "Every figure below comes from `signoff run ${-config}`, whose verdict was SIGNOFF $verdict, and was read from ${spec_folder}/values.csv with the status of ${spec_folder}/table.md. The run of bench BENCH at corner CORNER is the folder ${spec_folder}/BENCH/CORNER, and at mismatch sample K of that corner ${spec_folder}/BENCH/CORNER_sample_K. Min and Max are the least and greatest value over every corner and sample that the row is judged at. Typ is the value at $typical, or the mean of the $typical samples for a row judged under mismatch. The benches load CLKOUT with 50 fF and a clkbuf_4 input, feed the references through 100 ohm, and feed IBIAS from a 10 uA source with 10 Mohm of output resistance."
    lappend text ""
    lappend text "The Source column says what was simulated:"
    lappend text ""
    set legend {}
    foreach label [lsort -unique [dict values $labels]] {
        lappend legend [list $label [source_meaning $label]]
    }
    lappend text [table {Source Meaning} $legend]
    lappend text ""
    lappend text [table {Parameter Min Typ Max Unit Limit Status Source Bench Runs} [dict get $characteristics measured]]
    lappend text ""
    set unmeasured [dict get $characteristics unmeasured]
    if {[llength $unmeasured] > 0} {
        lappend text "These rows of the specification were not measured in this run, and stand in ${-pending}:"
        lappend text ""
        lappend text [table {Parameter Limit Bench Reason} $unmeasured]
        lappend text ""
    }

    lappend text "## Frequency against code"
    lappend text ""
    lappend text "The frequency rises by a near-constant ratio with each code step. The lines are the model over all 64 codes (bench `sweep`, ${spec_folder}/sweep/CORNER/sweep.csv), and the points are transistors ([dict get $labels range.f_code0_mhz]) at code 0 and code 63 (bench `range`) and at code 32 (bench `osc`, freq_mhz of ${spec_folder}/osc/CORNER/post.log). The dashed lines are the limits of the range rows, which code 0 must reach from above and code 63 from below."
    lappend text ""
    lappend text "!\[Frequency against code\]([dict get $images frequency_code])"
    lappend text ""
    lappend text [table {Corner "Model, code 0 (MHz)" "Transistors, code 0 (MHz)" "Model, code 32 (MHz)" "Transistors, code 32 (MHz)" "Agreement at code 32 (%)" "Model, code 63 (MHz)" "Transistors, code 63 (MHz)" "Largest step (%)" "Smallest step (%)"} [dict get $frequency rows]]
    lappend text ""
    lappend text "The agreement at code 32 is the figure of bench `agree` (row agree_mid), and the steps are those of bench `sweep` (rows step_max and monotonic)."
    lappend text ""

    lappend text "## Start-up"
    lappend text ""
    lappend text "The plot shows EN, CLKOUT and the voltage across the PTAT resistor R_P at $typical from ${spec_folder}/osc/$typical/osc.txt (bench `osc`, [dict get $labels osc.t_start_us]). CLKOUT stays low while the bias, the regulator and the string settle, and its first rise at the settled rate came [show [dict get $startup start]] us after EN against the limit of [format %g [dict get $startup limit]] us. The start-up rows of the characteristics table give every corner, and an enable that follows a 0.5 us disable."
    lappend text ""
    lappend text "!\[Start-up of CLKOUT from EN\]([dict get $images startup])"
    lappend text ""

    lappend text "## Trim"
    lappend text ""
    lappend text "The search starts once rst_n and EN are both high, and their release passes a synchroniser on clk_ref. It then waits four reference periods for the oscillator to settle, and sets the code one bit at a time from CODE\[5\] down. For each bit it sets the bit, waits one reference period, counts CLKOUT rising edges over 16 reference periods and clears the bit again when the count exceeds 128, which is 8 MHz for 16 us. The count is read one reference period after its window closes. When a window counts no edge, done stays low, so a stopped oscillator never reads as trimmed."
    lappend text ""
    lappend text [table {Step "Reference periods" "Time at 1 MHz (us)"} {
        {"wait before the first bit" 4 4}
        {"settle, each bit" 1 1}
        {"count window, each bit" 16 16}
        {"read and decide, each bit" 1 1}
        {"six bits" 108 108}
    }]
    lappend text ""
    lappend text "The calibration time row of the characteristics table gives the time from reset release to done that the model measured, against the limit of [format %g [dict get $trim time_limit]] us."
    lappend text ""
    lappend text "The search keeps a code whose count is at most 128, so the model frequency after trim lies between 8 MHz divided by one step ratio and 8 x 129/128 MHz. The plot shows the frequency after trim at every corner and mismatch sample, from the model and from the transistors ([dict get $labels trim.freq_tran_mhz]) at the code that the search chose, against the limits of row [dict get $trim row name]. Every figure comes from bench `trim`, whose run for sample K at corner CORNER is ${spec_folder}/trim/CORNER_sample_K."
    lappend text ""
    lappend text "!\[Frequency after trim\]([dict get $images trim])"
    lappend text ""
    lappend text [table {Corner Sample "Model (MHz)" "Transistors (MHz)" "Model error (%)" "Duty cycle (%)" "Calibration time (us)"} [dict get $trim rows]]
    lappend text ""
    lappend text "The model error and the calibration time come from the model, the duty cycle from the transistors at the chosen code."
    lappend text ""

    # rows judged at every corner, one column a corner
    set per_corner {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $grouped $name] || [field $row samples 0] > 0} {
            continue
        }
        set entries [dict get $grouped $name]
        if {[llength $entries] != [llength $corner_names]} {
            continue
        }
        set cells [list [parameter $row]]
        foreach corner $corner_names {
            foreach entry $entries {
                if {[dict get $entry corner] eq $corner} {
                    lappend cells [show [dict get $entry value]]
                }
            }
        }
        lappend cells [field $row unit ""] `[lindex [split [dict get $row figure] .] 0]`
        lappend per_corner $cells
    }
    lappend text "## Figures at each corner"
    lappend text ""
    lappend text "Rows judged at every corner, with the value of each run:"
    lappend text ""
    lappend text [table [list Parameter {*}$corner_names Unit Bench] $per_corner]
    lappend text ""

    lappend text "## Crossings and mismatch"
    lappend text ""
    if {[llength $checked] > 0} {
        set checked_text "agree with the values tables that make corners left in ${-corners-run} for the [join $checked {, }] runs"
    } else {
        set checked_text "are taken from ${-corners-doc} alone, since ${-corners-run} holds no values table of make corners"
    }
    lappend text "`make corners` runs every bench at the four corners and at six crossings of process, supply and temperature, and the whole oscillator under mismatch, on the schematic with the extracted core. ${-corners-doc} holds each run's figures with its corner, seed and folder. The rows it judged are summarised below, and $checked_text."
    lappend text ""
    dict for {call call_rows} [dict get $corners_doc calls] {
        set shown {}
        set seen {}
        foreach row $call_rows {
            if {$row in $seen} {
                continue
            }
            lappend seen $row
            lassign $row about limit worst unit where least greatest status
            lappend shown [list $about $limit $least $greatest $unit $where $status]
        }
        lappend text "Rows judged in the $call runs:"
        lappend text ""
        lappend text [table {Row Limit Least Greatest Unit "Worst at" Status} $shown]
        lappend text ""
    }
    set failed [dict get $corners_doc failed]
    if {[llength $failed] > 0} {
        lappend text "${-corners-doc} lists [llength $failed] failed runs or figures, which these rows do not include:"
        lappend text ""
        foreach item $failed {
            lappend text "- $item"
        }
        lappend text ""
    }

    lappend text "## Limitations"
    lappend text ""
    lappend text "No period jitter or phase noise is stated. The devices are silent in ngspice's transient analysis, and ngspice has no periodic noise analysis, so no run here measures either."
    lappend text ""
    set drift ""
    foreach pair [temperature_pairs $corners] {
        lassign $pair cold hot
        set cold_name [dict get $cold name]
        set hot_name [dict get $hot name]
        set change [expr {100.0 * ([dict get $middle $hot_name] / [dict get $middle $cold_name] - 1)}]
        append drift " At code 32 the frequency moves by [show $change]% from $cold_name to $hot_name (bench `osc`), two corners that differ in temperature alone."
    }
    lappend text "The code is set once, at power-up. No background recalibration follows temperature or supply after the search ends, so the frequency after trim holds only near the conditions of the trim.$drift"
    lappend text ""
    lappend text "Stretch rows are printed and gate nothing."
    lappend text ""
    set open_items {}
    dict for {key reason} $pending {
        lappend open_items [list `$key` [string map {| \\|} $reason]]
    }
    if {[llength $open_items] == 0} {
        lappend text "${-pending} listed no open item when the datasheet was generated."
    } else {
        lappend text "These items were open when the datasheet was generated, as ${-pending} states them:"
        lappend text ""
        lappend text [table {Item Reason} $open_items]
    }
    return "[join $text \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message options]} {
        if {[dict get $options -errorcode] eq "DATASHEET"} {
            puts stderr "datasheet: $message"
        } else {
            puts stderr "datasheet: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
