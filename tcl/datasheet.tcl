#!/usr/bin/env tclsh
# placeholders besides the rows' own: BENCH.FIGURE@CORNER reads that run's
# post.log, sweep.codeN@CORNER its sweep.csv, and corners.BENCH.FIGURE@RUN
# doc/corners.md, where RUN may also be CORNER_mean or CORNER_sd

package require Tcl 8.6
package require csv
package require json
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable defaults {
        -config signoff/telrix.toml -run build/signoff/telrix -pending signoff/pending
        -corners-doc doc/corners.md -template doc/datasheet.in.md -layout doc/mrc_core_layout.png
        -scripts plots -work build/datasheet/work -doc doc/datasheet.md
    }
    variable header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    # source of each figure, first match wins
    variable kinds {
        sweep.* model trim.freq_model_mhz model trim.t_cal_us model agree.* comparison
        trim.err_chosen_pct comparison sar_tb.* "logic simulation" flow.* "OpenROAD flow" * transistors
    }
    variable meanings {
        schematic "transistors in ngspice, every cell from its xschem schematic"
        "schematic, extracted *" "transistors in ngspice, CELLS from its extracted layout and the other cells from their xschem schematics"
        "extracted layout" "transistors in ngspice, every cell from its extracted layout"
        model "the Verilog-A model in ngspice, its parameters fitted from the transistor run of the same corner and seed inside the same bench"
        "model against *" "the model's frequency error against the transistors (NETLIST) of the same bench, corner and seed"
        "logic simulation" "the trim logic in its own testbench, with no process corner"
        "OpenROAD flow" "the trim logic through the kit's stock OpenROAD flow"
    }
}

proc datasheet::fail {message} {
    return -code error -errorcode DATASHEET $message
}

proc datasheet::field {entry key {default ""}} {
    expr {[dict exists $entry $key] ? [dict get $entry $key] : $default}
}

proc datasheet::need {entry keys message} {
    if {![dict exists $entry {*}$keys]} {
        fail $message
    }
    dict get $entry {*}$keys
}

# a file's text, or for a table its lines, which must end with a line end
proc datasheet::read_text {path what {lines 0}} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$what $path is missing"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$what $path is empty"
    } elseif {!$lines} {
        return $text
    } elseif {[string index $text end] ne "\n"} {
        fail "$what $path is truncated, its last line has no line end"
    }
    lmap line [split [string trimright $text \n] \n] {string trimright $line \r}
}

proc datasheet::show {value} {
    if {![string is double -strict $value] || $value == 0} {
        return [expr {[string is double -strict $value] ? 0 : $value}]
    } elseif {abs($value) >= 1e5 || abs($value) < 1e-3} {
        return [format %.4g $value]
    }
    format "%.[expr {max(0, 3 - int(floor(log10(abs($value)))))}]f" $value
}

proc datasheet::cells {line path} {
    if {![regexp {^\|(.*)\|$} [string map [list "\\|" \x01] [string trim $line]] - inner]} {
        fail "$path: unparsed line \"$line\""
    }
    lmap cell [split $inner |] {string map [list \x01 |] [string trim $cell]}
}

proc datasheet::table {header rows} {
    join [lmap row [linsert $rows 0 $header [lrepeat [llength $header] ---]] {string cat "| " [join $row " | "] " |"}] \n
}

# [[corner]], [[spec]] and [[cell]] entries of a configuration and its include
proc datasheet::read_config {path} {
    set tables {corner {} spec {} cell {}}
    set current ""
    foreach line [split [read_text $path configuration] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.-]+)\]\]?$} $line - name]} {
            if {$current ne ""} {
                dict lappend tables $current $entry
            }
            set current [expr {[dict exists $tables $name] && [string match {\[\[*} $line] ? $name : ""}]
            set entry {}
        } elseif {[regexp {^([\w-]+)\s*=\s*("[^"]*"|\[[^\]]*\]|[^#\s]+)\s*(#.*)?$} $line - key value]} {
            set value [string trim $value {"}]
            if {[string index $value 0] eq "\["} {
                set value [lmap item [split [string trim $value {[]}] ,] {string trim $item "\" "}]
            }
            if {![info exists entry] && $key eq "include"} {
                dict for {name entries} [read_config $value] {
                    dict lappend tables $name {*}$entries
                }
            } elseif {$current ne ""} {
                dict set entry $key $value
            }
        } elseif {$line ne "" && [string index $line 0] ne "#"} {
            fail "configuration $path: unparsed line \"$line\""
        }
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    return $tables
}

# signoff's values table, by row and run folder
proc datasheet::read_values {path rows corners} {
    set lines [read_text $path "values table" 1]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values table $path: line 1 is \"[lindex $lines 0]\", expected row,where,value,unit,netlist"
    }
    set grouped {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]
                || ![regexp {^([\w.+-]+?)(?: sample (\d+))?$} [lindex $fields 1] - corner sample]} {
            fail "values table $path: unparsed line \"$line\""
        }
        lassign $fields name where value unit netlist
        if {![dict exists $rows $name]} {
            fail "values table $path: row $name is not in the configuration"
        } elseif {$corner ni $corners} {
            fail "values table $path: corner $corner is not in the configuration"
        } elseif {$unit ne [field [dict get $rows $name] unit]} {
            fail "values table $path: row $name is in \"$unit\", the configuration gives \"[field [dict get $rows $name] unit]\""
        }
        dict set grouped $name [expr {$sample eq "" ? $corner : "${corner}_sample_$sample"}] \
            [dict create value $value corner $corner netlist $netlist]
    }
    return $grouped
}

# status of each row in signoff's rows table, matched by about in order
proc datasheet::read_status {path rows} {
    variable header
    set lines [read_text $path "rows table" 1]
    if {[lindex $lines 0] ne $header} {
        fail "rows table $path does not start with signoff's header"
    }
    set entries [lmap line [lrange $lines 2 end] {
        if {[llength [set found [cells $line $path]]] != 8} {
            fail "rows table $path: unparsed line \"$line\""
        }
        set found
    }]
    dict map {name row} $rows {
        if {[set index [lsearch -exact -index 0 $entries [field $row about $name]]] < 0} {
            fail "rows table $path has no line for row $name"
        }
        set status [lindex $entries $index 7]
        set entries [lreplace $entries $index $index]
        set status
    }
}

proc datasheet::read_pending {path} {
    lmap line [lsearch -all -inline -not -regexp [split [read_text $path "pending list"] \n] {^\s*(#|$)}] {
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line - key reason]} {
            fail "pending list $path: unparsed line \"$line\""
        }
        list `$key` [string map {| \\|} $reason]
    }
}

# "name = number" lines of a run's post.log
proc datasheet::read_figures {path} {
    set figures {}
    foreach line [split [read_text $path "figures of a run"] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line - name value]} {
            if {![string is double -strict $value]} {
                fail "figures of a run $path: unparsed line \"$line\""
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc datasheet::read_sweep {path} {
    set lines [read_text $path "model sweep" 1]
    if {[lindex $lines 0] ne "code,freq_model_mhz"} {
        fail "model sweep $path: line 1 is \"[lindex $lines 0]\", expected code,freq_model_mhz"
    }
    set frequency {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\d+),(\S+)$} $line - code value] || ![string is double -strict $value] || $code > 63} {
            fail "model sweep $path: unparsed line \"$line\""
        }
        dict set frequency [scan $code %d] $value
    }
    if {[dict size $frequency] != 64} {
        fail "model sweep $path holds [dict size $frequency] codes, expected 64"
    }
    lsort -integer -stride 2 $frequency
}

# doc/corners.md: each bench's figures by corner and mismatch run, and the judged rows
proc datasheet::read_corners_doc {path} {
    set lines [split [read_text $path "corner report"] \n]
    if {![string match "Generated by tcl/corners_report.tcl*" [lindex $lines 0]]} {
        fail "corner report $path does not start with the line of tcl/corners_report.tcl"
    }
    set figures {}
    set judged {}
    set heading ""
    foreach line $lines {
        if {[regexp {^(##+) (.*)$} $line - level title]} {
            set heading [expr {$level eq "##" ? $title : "[lindex [split $heading /] 0]/$title"}]
            set columns {}
            continue
        } elseif {![string match |* $line] || [string match {|*---*|} $line]} {
            continue
        } elseif {$columns eq ""} {
            set columns [cells $line $path]
            continue
        } elseif {[llength [set row [cells $line $path]]] != [llength $columns]} {
            fail "corner report $path: unparsed line \"$line\""
        }
        if {[regexp {^Rows judged in the (\S+) runs$} $heading - call]} {
            lassign $row about limit worst unit where least greatest status
            if {[set shown [list $about $limit $least $greatest $unit $where $status]] ni [field $judged $call]} {
                dict lappend judged $call $shown
            }
        } elseif {[lindex $columns 0] eq "Figure"} {
            foreach corner [lrange $columns 1 end] value [lrange $row 1 end] {
                dict set figures $heading.[lindex $row 0]@$corner $value
            }
        } elseif {[regexp {^Mismatch/(\w+)$} $heading - bench] && [lrange $columns 0 2] eq {Corner Seed Run}} {
            lassign $row corner seed run
            set run [expr {$seed eq "mean" ? "${corner}_mean" : $seed eq "standard deviation" ? "${corner}_sd" : $run}]
            foreach name [lrange $columns 3 end] value [lrange $row 3 end] {
                dict set figures $bench.$name@$run $value
            }
        }
    }
    dict create figures $figures judged $judged
}

# model, transistors of which netlist, or logic, for one row; signoff
# simulates a cell from its layout where its [[cell]] names one
proc datasheet::source {row entries cells} {
    variable kinds
    foreach {pattern kind} $kinds {
        if {[string match $pattern [dict get $row figure]]} {
            break
        }
    }
    set drawn [lmap cell $cells {expr {[dict exists $cell layout] || [dict exists $cell extracted] ? [dict get $cell name] : [continue]}}]
    set netlist [dict get [lindex $entries 1] netlist]
    set label [need [list schematic "schematic, extracted [join $drawn {, }]" configured "extracted layout" \
        layout "extracted layout"] $netlist "row [dict get $row name]: unknown netlist \"$netlist\" in the values table"]
    regsub {, extracted $} $label {} label
    expr {$kind eq "comparison" ? "model against $label" : $kind eq "transistors" ? $label : $kind}
}

proc datasheet::limit {row} {
    lassign [lmap key {min max} {field $row $key}] min max
    if {$min eq "" && $max eq ""} {
        fail "row [dict get $row name] has no limit"
    } elseif {![string is double $min] || ![string is double $max]} {
        fail "row [dict get $row name] has a limit that is not a number"
    } elseif {$min ne "" && $max ne ""} {
        return "[format %g $min] to [format %g $max]"
    }
    expr {$min ne "" ? "at least [format %g $min]" : "at most [format %g $max]"}
}

# one placeholder
proc datasheet::resolve {name} {
    variable data
    variable used
    dict with data {}
    if {[regexp {^run\.(\w+)$} $name - key] && [dict exists $run $key]} {
        return [dict get $run $key]
    } elseif {$name eq "pending.table"} {
        return [table {Item Reason} $pending]
    } elseif {[regexp {^corners\.(\w+)\.table$} $name - call] && [dict exists $corners_doc judged $call]} {
        return [table {Row Limit Least Greatest Unit "Worst at" Status} [dict get $corners_doc judged $call]]
    } elseif {[regexp {^corners\.(\w+\.\w+@\w+)$} $name - key]} {
        return [show [need [dict get $corners_doc figures] [list $key] "the corner report has no figure $key"]]
    } elseif {[regexp {^sweep\.code(\d+)@(\w+)$} $name - code corner]} {
        return [show [need [read_sweep [file join $spec sweep $corner sweep.csv]] [scan $code %d] "the model sweep has no code $code"]]
    } elseif {[regexp {^(\w+)\.(\w+)@(\w+)$} $name - bench figure corner]} {
        set path [file join $spec $bench $corner post.log]
        return [show [need [read_figures $path] $figure "figures of a run $path: no $figure"]]
    } elseif {![regexp {^(\w+)([.@])(\w+)$} $name - row mark key] || ![dict exists $rows $row]} {
        fail "unknown placeholder {{$name}}"
    }
    dict set used $row 1
    set entries [dict get $grouped $row]
    if {$mark eq "@"} {
        return [show [need $entries [list $key value] "row $row has no value at $key in the values table"]]
    }
    set all [lmap {folder entry} $entries {dict get $entry value}]
    set middle [lmap {folder entry} $entries {expr {[dict get $entry corner] eq "tt" ? [dict get $entry value] : [continue]}}]
    set typ [expr {$middle eq "" ? "none at tt" : [tcl::mathop::+ 0.0 {*}$middle] / [llength $middle]}]
    regsub {\s*\([^()]*\)$} [field [dict get $rows $row] about $row] {} about
    set fields [dict create about $about min [show [tcl::mathfunc::min {*}$all]] typ [show $typ] \
        max [show [tcl::mathfunc::max {*}$all]] unit [field [dict get $rows $row] unit] limit [limit [dict get $rows $row]] \
        status [dict get $statuses $row] source [dict get $labels $row] figure `[dict get $rows $row figure]`]
    dict set fields row "| [join [dict values $fields] { | }] |"
    need $fields $key "unknown placeholder {{$name}}"
}

proc datasheet::fill {path} {
    set template [read_text $path template]
    set output ""
    set line 1
    while {[regexp -indices {\{\{([^{}]*)\}\}} $template whole inner]} {
        set before [string range $template 0 [lindex $whole 0]-1]
        set name [string range $template {*}$inner]
        incr line [regexp -all \n $before]
        if {[regexp {\{\{|\}\}} $before] || ![regexp {^[\w.@]+$} $name]} {
            fail "template $path, line $line: unparsed placeholder near \"[string range $before end-20 end]\""
        } elseif {[catch {resolve $name} value]} {
            fail "template $path, line $line: $value"
        }
        append output $before $value
        set template [string range $template [lindex $whole 1]+1 end]
    }
    if {[regexp {\{\{|\}\}} $template]} {
        fail "template $path: unparsed placeholder after line $line"
    }
    return $output$template
}

# One gnuplot run a plot. Any word on stderr fails it, since gnuplot only warns
# of a data file with no valid point and still writes an empty frame.
proc datasheet::plot {script output blocks settings} {
    if {![file isfile $script]} {
        fail "plot script $script is missing"
    }
    set channel [open $output.dat w]
    puts $channel [join [lmap block $blocks {join $block \n}] "\n\n\n"]
    close $channel
    set assignments [lmap {key value} [list output $output data $output.dat {*}$settings] {
        expr {[string is double -strict $value] ? "$key=[expr {double($value)}]" : "$key='$value'"}
    }]
    if {[catch {exec gnuplot -e [join $assignments {; }] $script} message] || ![file isfile $output]} {
        fail "gnuplot wrote no image $output from $script: [string trim $message]"
    }
}

proc datasheet::plots {work scripts} {
    variable data
    dict with data {}
    set names [lmap corner $corner_entries {dict get $corner name}]
    foreach {row key} {range_low max range_high min startup max freq_trimmed min freq_trimmed max} {
        dict set bounds $row.$key [need [dict get $rows $row] $key "row $row has no $key, which a plot draws"]
    }

    # frequency against code, the model's lines then the transistor points
    set blocks [lmap corner $names {lmap {code value} [read_sweep [file join $spec sweep $corner sweep.csv]] {list $code $value}}]
    foreach corner $names {
        lappend blocks [list "0 [dict get $grouped range_low $corner value]" "63 [dict get $grouped range_high $corner value]" \
            "32 [need [read_figures [file join $spec osc $corner post.log]] freq_mhz {no freq_mhz in the osc run at $corner}]"]
    }
    plot [file join $scripts frequency_code.gp] [file join $work datasheet_frequency_code.png] $blocks \
        [list corners $names low [dict get $bounds range_low.max] high [dict get $bounds range_high.min]]

    # start-up at tt, from EN to past the limit
    set path [file join $spec osc tt osc.txt]
    if {[catch {
        set waveform [measure::read_table $path]
        set times [measure::scale $waveform]
        lassign [lmap name {v(en) v(clkout) bias} {measure::column $waveform $name}] enable clock bias
    } message]} {
        fail "start-up waveform: $message"
    }
    set vdd [dict get [lindex $corner_entries [lsearch -exact $names tt]] vdd]
    if {[set t_en [lindex [measure::crossings $times $enable [expr {$vdd / 2.0}] rise] 0]] eq ""} {
        fail "start-up waveform $path: v(en) never rises"
    }
    set from [expr {max(-0.2, ([lindex $times 0] - $t_en) * 1e6)}]
    set to [expr {[dict get $bounds startup.max] + 0.2}]
    if {([lindex $times end] - $t_en) * 1e6 < $to} {
        fail "start-up waveform $path ends before the [format %g $to] us that the plot shows"
    }
    set block [lmap t $times e $enable c $clock b $bias {
        set t [expr {($t - $t_en) * 1e6}]
        expr {$t >= $from && $t <= $to ? [format "%.6g %.6g %.6g %.6g" $t $e $c [expr {$b * 1e3}]] : [continue]}
    }]
    plot [file join $scripts startup.gp] [file join $work datasheet_startup.png] [list $block] [list xstart $from \
        xstop $to start [dict get $grouped startup tt value] limit [dict get $bounds startup.max] vdd $vdd]

    # frequency after trim, each corner's samples side by side
    set block {}
    foreach corner $names position [lsearch -all $names *] {
        set folders [lsort -dictionary [lsearch -all -inline [dict keys [dict get $grouped freq_trimmed]] ${corner}_sample_*]]
        foreach folder $folders k [lsearch -all $folders *] {
            set x [expr {$position + 1 + 0.6 * ($k + 0.5 - [llength $folders] / 2.0) / [llength $folders]}]
            lappend block "$x [dict get $grouped freq_trimmed $folder value] [dict get $grouped main_trimmed $folder value]"
        }
    }
    plot [file join $scripts trimmed.gp] [file join $work datasheet_trim.png] [list $block] \
        [list corners $names low [dict get $bounds freq_trimmed.min] high [dict get $bounds freq_trimmed.max]]
}

proc datasheet::main {arguments} {
    variable defaults
    variable root
    variable meanings
    variable data
    variable used {}
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key] || $value eq ""} {
            fail "unknown option $key, expected [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    dict with options {}
    set spec [file join ${-run} spec]
    foreach path [list ${-config} ${-run}] {
        if {[file pathtype $path] ne "relative" || [lindex [file split $path] 0] eq ".."} {
            fail "$path lies outside the project root, from which the datasheet names its paths"
        }
    }

    # configuration and run
    set config [read_config ${-config}]
    set corner_entries [dict get $config corner]
    set rows {}
    foreach row [dict get $config spec] {
        dict set rows [dict get $row name] $row
    }
    set path [file join ${-run} report.json]
    if {[catch {json::json2dict [read_text $path "sign-off report"]} report] || [field $report verdict] ni {PASS OPEN FAIL}} {
        fail "sign-off report $path holds no verdict of a whole run"
    }
    set values [file join $spec values.csv]
    set grouped [read_values $values $rows [lmap corner $corner_entries {dict get $corner name}]]
    set statuses [read_status [file join $spec table.md] $rows]
    set labels [dict map {name row} $rows {
        foreach {folder entry} [need $grouped $name "row $name has no value in $values"] {
            set value [dict get $entry value]
            if {[string match met* [dict get $statuses $name]] && (([field $row min] ne "" && $value < [field $row min])
                    || ([field $row max] ne "" && $value > [field $row max]))} {
                fail "row $name is \"[dict get $statuses $name]\" in the rows table, but a value lies outside [limit $row]"
            }
        }
        source $row [dict get $grouped $name] [dict get $config cell]
    }]
    set legend [lmap label [lsort -unique [dict values $labels]] {
        foreach {pattern meaning} $meanings {
            if {[string match $pattern $label]} {
                break
            }
        }
        list $label [string map [list CELLS [string range $label 21 end] NETLIST [string range $label 14 end]] $meaning]
    }]

    # the run by its command and commit
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]
            || [catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "cannot read the commit of $root"
    }
    set run [dict create command "signoff run ${-config}" commit [expr {$changes eq "" ? $commit : "$commit plus uncommitted changes"}] \
        verdict [dict get $report verdict] folder ${-run} sources [table {Source Meaning} $legend] \
        corners [table {Corner Process "VDD (V)" "Temperature (C)" Resistors Capacitors} [lmap corner $corner_entries {
            list {*}[lmap key {name process vdd temp} {dict get $corner $key}] [field $corner res typical] [field $corner cap typical]
        }]]]
    if {![file isfile ${-layout}]} {
        fail "layout picture ${-layout} is missing"
    }
    set data [dict create rows $rows grouped $grouped statuses $statuses labels $labels spec $spec run $run \
        pending [read_pending ${-pending}] corners_doc [read_corners_doc ${-corners-doc}] corner_entries $corner_entries]

    # document and plots, which go beside it only once all of them are made
    set document [fill ${-template}]
    foreach name [dict keys $rows] {
        if {![dict exists $used $name]} {
            fail "row $name of the configuration appears nowhere in ${-template}"
        }
    }
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    file mkdir ${-work}
    plots ${-work} ${-scripts}
    set folder [file dirname ${-doc}]
    file mkdir $folder
    foreach name {frequency_code startup trim} {
        file copy -force [file join ${-work} datasheet_$name.png] $folder
    }
    if {[file normalize [file dirname ${-layout}]] ne [file normalize $folder]} {
        file copy -force ${-layout} [file join $folder mrc_core_layout.png]
    }
    set channel [open ${-doc}.new w]
    puts -nonewline $channel $document
    close $channel
    file rename -force ${-doc}.new ${-doc}
    puts "datasheet: wrote ${-doc} from [dict size $rows] rows, with its plots beside it"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message options]} {
        puts stderr "datasheet: [expr {[dict get $options -errorcode] eq "DATASHEET" ? $message : [dict get $options -errorinfo]}]"
        exit 1
    }
}
