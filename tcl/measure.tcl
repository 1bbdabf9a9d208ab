package require Tcl 8.6

namespace eval measure {
    namespace export read_table column crossings periods settled_start \
        clock_figures settle_time scale
}

# The table is what ngspice writes with wr_singlescale and wr_vecnames set: a
# line of names (the scale first), then one line of numbers per time point. A
# file cut short by a crashed or killed simulator usually ends inside a row, so
# the last line must end with a newline.
# A transient paused and resumed (stop, alter, resume) writes its pause point
# twice; -resumed drops the second copy of a row whose time repeats exactly.
proc measure::read_table {path {option ""}} {
    if {$option ni {"" -resumed}} {
        error "read_table: unknown option \"$option\""
    }
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} chan]} {
        error "$path: cannot open ($chan)"
    }
    set text [read $chan]
    close $chan

    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$path: truncated file, the last row has no line end"
    }

    set lines [split [string trimright $text "\n"] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: line 1 holds numbers, not column names (set wr_vecnames)"
        }
    }
    if {$width < 2} {
        error "$path: line 1 names $width column, at least a scale and one vector are needed"
    }

    set columns [lrepeat $width {}]
    set line_number 1
    set previous_time {}
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            if {$line_number == [llength $lines]} {
                error "$path: truncated file, the last row (line $line_number) has [llength $fields] fields, expected $width"
            }
            error "$path: line $line_number has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            # plain decimals only, since string is double also takes nan, inf and hex
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "$path: line $line_number, column [lindex $names $index]: non-numeric field \"$field\""
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        set time [lindex $fields 0]
        if {$option eq "-resumed" && $previous_time ne "" && $time == $previous_time} {
            foreach index [lsearch -all $names *] {
                lset columns $index [lrange [lindex $columns $index] 0 end-1]
            }
        } elseif {$previous_time ne "" && $time <= $previous_time} {
            error "$path: line $line_number: time not increasing ($time after $previous_time)"
        }
        set previous_time $time
    }
    if {$line_number < 3} {
        error "$path: [expr {$line_number - 1}] data rows, at least 2 are needed"
    }

    set table [dict create path $path names $names]
    foreach name $names column $columns {
        dict set table column [string tolower $name] $column
    }
    return $table
}

# ngspice writes vector names in lower case, so names match in any case
proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table column $key]} {
        error "[dict get $table path]: no column $name (columns: [dict get $table names])"
    }
    set count [llength [lsearch -all -exact [string tolower [dict get $table names]] $key]]
    if {$count > 1} {
        error "[dict get $table path]: column $name appears $count times"
    }
    return [dict get $table column $key]
}

proc measure::scale {table} {
    return [dict get $table column [string tolower [lindex [dict get $table names] 0]]]
}

# A sample at or above the threshold counts as high, so rising and falling
# crossings alternate however the samples land on it.
proc measure::crossings {times values threshold edge} {
    switch -- $edge {
        rise {set want 1}
        fall {set want 0}
        default {error "edge must be rise or fall, not $edge"}
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set high0 [expr {$v0 >= $threshold}]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set high1 [expr {$v1 >= $threshold}]
        if {$high1 != $high0 && $high1 == $want} {
            lappend result [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
        set high0 $high1
    }
    return $result
}

proc measure::periods {rises} {
    set result {}
    foreach t0 [lrange $rises 0 end-1] t1 [lrange $rises 1 end] {
        lappend result [expr {$t1 - $t0}]
    }
    return $result
}

# final period: mean of the last four whole periods
# start: index of the first period after which every period stays within
# tolerance (relative) of the final period
proc measure::settled_start {periods tolerance} {
    set count [llength $periods]
    if {$count < 4} {
        error "$count whole periods, 4 are needed for the final period"
    }
    set final [expr {[tcl::mathop::+ {*}[lrange $periods end-3 end]] / 4.0}]
    return [list [measure::first_settled $periods $final $tolerance] $final]
}

# index of the first period after which every period stays within tolerance
# (relative) of reference; the count of periods if the last one does not
proc measure::first_settled {periods reference tolerance} {
    set start [llength $periods]
    for {set i [expr {$start - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $periods $i] - $reference) > $tolerance * $reference} {
            break
        }
        set start $i
    }
    return $start
}

# frequency and duty over the whole periods between the first and last rise
proc measure::clock_figures {rises falls} {
    set count [expr {[llength $rises] - 1}]
    if {$count < 1} {
        error "no whole period"
    }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set high 0.0
    set fall_index 0
    foreach t0 [lrange $rises 0 end-1] t1 [lrange $rises 1 end] {
        while {$fall_index < [llength $falls] && [lindex $falls $fall_index] <= $t0} {
            incr fall_index
        }
        set fall [lindex $falls $fall_index]
        if {$fall eq "" || $fall >= $t1} {
            error "no falling crossing between the rises at $t0 and $t1"
        }
        set high [expr {$high + $fall - $t0}]
    }
    set span [expr {$last - $first}]
    return [list [expr {$count / $span}] [expr {100.0 * $high / $span}] $count]
}

# last time the waveform lies outside the band of tolerance (relative) around
# its final value, interpolated to the band edge; the first time if it never does
proc measure::settle_time {times values tolerance} {
    set final [lindex $values end]
    set band [expr {$tolerance * abs($final)}]
    set last_outside -1
    set index 0
    foreach v $values {
        if {abs($v - $final) > $band} {
            set last_outside $index
        }
        incr index
    }
    if {$last_outside < 0} {
        return [lindex $times 0]
    }
    set t0 [lindex $times $last_outside]
    set v0 [lindex $values $last_outside]
    set t1 [lindex $times [expr {$last_outside + 1}]]
    set v1 [lindex $values [expr {$last_outside + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    return [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Definitions of the oscillator figures, used by every bench that measures a clock:
#   t_en        first rising crossing of the enable
#   periods     between successive rising crossings of the clock after t_en
#   final       mean of the last four whole periods
#   start       the rise that starts the first period after which every period
#               lies within 1% of the final period
#   frequency   N / (t_last - t_first) over the N whole periods from start to the last rise
#   duty        high time (rise to fall) over those periods divided by their span
namespace eval measure {
    variable settle_tolerance 0.01
    variable minimum_periods 8
    variable minimum_restart_periods 4
}

# each rising crossing of the enable, paired with the next falling one or the
# end of the table
proc measure::enable_windows {times enable threshold} {
    set falls [measure::crossings $times $enable $threshold fall]
    set windows {}
    foreach rise [measure::crossings $times $enable $threshold rise] {
        set end [lindex $times end]
        foreach fall $falls {
            if {$fall > $rise} {
                set end $fall
                break
            }
        }
        lappend windows [list $rise $end]
    }
    return $windows
}

proc measure::within {values from to} {
    return [lmap value $values {
        expr {$value >= $from && $value < $to ? $value : [continue]}
    }]
}

proc measure::oscillator {table threshold clock_name enable_name} {
    variable settle_tolerance
    variable minimum_periods
    set path [dict get $table path]
    set times [measure::scale $table]
    set enable [measure::column $table $enable_name]
    set clock [measure::column $table $clock_name]

    set windows [measure::enable_windows $times $enable $threshold]
    if {[llength $windows] == 0} {
        error "$path: no enable edge, $enable_name never rises through [format %g $threshold] V"
    }
    lassign [lindex $windows 0] t_en t_off

    set rises [measure::within [measure::crossings $times $clock $threshold rise] $t_en $t_off]
    set falls [measure::crossings $times $clock $threshold fall]
    set periods [measure::periods $rises]
    set count [llength $periods]
    if {$count < $minimum_periods} {
        error "$path: too few periods, $clock_name has $count whole periods after enable, at least $minimum_periods settled are needed (truncated waveform?)"
    }
    lassign [measure::settled_start $periods $settle_tolerance] start final
    set settled [expr {$count - $start}]
    if {$settled == 0} {
        error "$path: clock never settles, the last period of $clock_name lies [format %.2f [expr {100.0 * abs([lindex $periods end] / $final - 1)}]]% from the mean of the last four"
    }
    if {$settled < $minimum_periods} {
        error "$path: too few periods, $clock_name has $settled whole settled periods, at least $minimum_periods are needed (truncated waveform?)"
    }

    set used [lrange $rises $start end]
    if {[catch {measure::clock_figures $used $falls} figures]} {
        error "$path: $clock_name: $figures"
    }
    lassign $figures frequency duty
    return [dict create t_en $t_en frequency $frequency duty $duty \
        t_start [expr {[lindex $used 0] - $t_en}] final $final t_off $t_off]
}

# Start-up figures over every enable window, against the settled period of the
# first (reference):
#   period_min  shortest period between rises, from each enable on
#   pulse_min   narrowest high or low pulse that starts and ends inside a window
#   restarts    for each later enable, the rise that starts the first period
#               after which every period lies within 1% of the reference
proc measure::start_figures {table threshold clock_name enable_name reference} {
    variable settle_tolerance
    variable minimum_restart_periods
    set path [dict get $table path]
    set times [measure::scale $table]
    set windows [measure::enable_windows $times [measure::column $table $enable_name] $threshold]
    set clock [measure::column $table $clock_name]
    set all_rises [measure::crossings $times $clock $threshold rise]
    set all_falls [measure::crossings $times $clock $threshold fall]

    set all_periods {}
    set all_pulses {}
    set restarts {}
    set number 0
    foreach window $windows {
        incr number
        lassign $window t_en t_off
        set rises [measure::within $all_rises $t_en $t_off]
        set falls [measure::within $all_falls $t_en $t_off]
        set periods [measure::periods $rises]
        set edges [lsort -real -index 0 [concat \
            [lmap t $rises {list $t rise}] [lmap t $falls {list $t fall}]]]
        foreach this [lrange $edges 0 end-1] next [lrange $edges 1 end] {
            if {[lindex $this 1] ne [lindex $next 1]} {
                lappend all_pulses [expr {[lindex $next 0] - [lindex $this 0]}]
            }
        }
        lappend all_periods {*}$periods
        if {$number == 1} {
            continue
        }

        set start [measure::first_settled $periods $reference $settle_tolerance]
        set settled [expr {[llength $periods] - $start}]
        if {$settled < $minimum_restart_periods} {
            error "$path: too few periods after enable $number, $clock_name has $settled whole periods within 1% of the settled period, at least $minimum_restart_periods are needed (truncated waveform?)"
        }
        lappend restarts [expr {[lindex $rises $start] - $t_en}]
    }
    if {[llength $all_periods] == 0 || [llength $all_pulses] == 0} {
        error "$path: $clock_name has no whole period or pulse after enable"
    }
    set period_min [tcl::mathfunc::min {*}$all_periods]
    set pulse_min [tcl::mathfunc::min {*}$all_pulses]
    return [dict create period_min $period_min pulse_min $pulse_min restarts $restarts]
}

# last time outside the settle band before the enable falls again, counted
# from the enable edge
proc measure::bias_settle {table bias_name t_en t_off} {
    variable settle_tolerance
    set times {}
    set bias {}
    foreach t [measure::scale $table] v [measure::column $table $bias_name] {
        if {$t < $t_off} {
            lappend times $t
            lappend bias $v
        }
    }
    return [expr {max(0.0, [measure::settle_time $times $bias $settle_tolerance] - $t_en)}]
}

# settled figures of one table of a bench with v(en) and v(clkout)
proc measure::clock_table {path vdd} {
    set table [measure::read_table $path]
    return [measure::oscillator $table [expr {$vdd / 2.0}] v(clkout) v(en)]
}

proc measure::clock_frequency {path vdd} {
    return [dict get [measure::clock_table $path $vdd] frequency]
}
