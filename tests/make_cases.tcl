#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set case_dir [file join $here cases]
set vdd 1.8
set arguments {-vdd 1.8 -clock v(clkout) -enable v(en) -bias v(bias)}

# Every edge is a linear ramp centred on its time, so its VDD/2 crossing is
# exact and the expected figures follow from the chosen periods.
proc ramp_points {level_from level_to centre width} {
    return [list [expr {$centre - $width / 2.0}] $level_from \
                 [expr {$centre + $width / 2.0}] $level_to]
}

proc clock_points {edges rise_time fall_time vdd} {
    set points [list 0.0 0.0]
    foreach {time kind} $edges {
        if {$kind eq "rise"} {
            lappend points {*}[ramp_points 0.0 $vdd $time $rise_time]
        } else {
            lappend points {*}[ramp_points $vdd 0.0 $time $fall_time]
        }
    }
    return $points
}

proc evaluate {points times} {
    set values {}
    set count [expr {[llength $points] / 2}]
    set k 0
    foreach t $times {
        while {$k < $count - 1 && [lindex $points [expr {2 * $k + 2}]] <= $t} {
            incr k
        }
        set t0 [lindex $points [expr {2 * $k}]]
        set v0 [lindex $points [expr {2 * $k + 1}]]
        if {$k == $count - 1 || $t <= $t0} {
            lappend values $v0
            continue
        }
        set t1 [lindex $points [expr {2 * $k + 2}]]
        set v1 [lindex $points [expr {2 * $k + 3}]]
        lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $values
}

# Round every sample to 0.1 ps, so times that print alike are merged.
proc sample_times {stop step breakpoints} {
    set times {}
    set count [expr {int(floor($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {round($i * $step * 1e13)}]
    }
    foreach t $breakpoints {
        if {$t >= 0 && $t <= $stop} {
            lappend times [expr {round($t * 1e13)}]
        }
    }
    set result {}
    foreach t [lsort -integer -unique $times] {
        lappend result [expr {$t * 1e-13}]
    }
    return $result
}

proc breakpoints_of {points} {
    set result {}
    foreach {t v} $points {
        lappend result $t
    }
    return $result
}

# edges from a start time, a list of periods and the high fraction of each
proc clock_edges {start periods duty} {
    set edges {}
    set t $start
    foreach period $periods {
        lappend edges $t rise [expr {$t + $duty * $period}] fall
        set t [expr {$t + $period}]
    }
    lappend edges $t rise
    return $edges
}

# figures from the edges, by the definitions in osc_post.tcl
proc expected_figures {t_en start periods duty settled_index} {
    set t $start
    for {set i 0} {$i < $settled_index} {incr i} {
        set t [expr {$t + [lindex $periods $i]}]
    }
    set first $t
    set used [lrange $periods $settled_index end]
    set span [tcl::mathop::+ {*}$used]
    set final [expr {[tcl::mathop::+ {*}[lrange $periods end-3 end]] / 4.0}]
    set shortest [tcl::mathfunc::min {*}$periods]
    return [list \
        freq_mhz [expr {[llength $used] / $span * 1e-6}] \
        duty_pct [expr {100.0 * $duty}] \
        t_start_us [expr {($first - $t_en) * 1e6}] \
        period_min_pct [expr {100.0 * ($shortest / $final - 1)}] \
        pulse_min_pct [expr {100.0 * min($duty, 1 - $duty) * $shortest / $final}]]
}

proc write_table {path names columns} {
    set chan [open $path w]
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    puts $chan $line
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set line ""
        foreach column $columns {
            append line [format " %.8e " [lindex $column $i]]
        }
        puts $chan [string trimright $line]
    }
    close $chan
}

proc write_expect {path entries} {
    set chan [open $path w]
    foreach {key value} $entries {
        if {[string is double -strict $value]} {
            set value [format %.6f $value]
        }
        puts $chan [list $key $value]
    }
    close $chan
}

# one oscillator table: enable, clock, bias
proc make_oscillator {name options} {
    global case_dir vdd arguments
    set o [dict merge {
        t_en 0.1e-6 start 0.2e-6 periods {} duty 0.5 rise_time 1e-9 fall_time 1e-9
        step 1e-9 breakpoints 1 stop {} bias {} settled_index 0 expect {}
    } $options]
    dict with o {}

    set edges [clock_edges $start $periods $duty]
    set clock [clock_points $edges $rise_time $fall_time $vdd]
    set enable [list 0.0 0.0 {*}[ramp_points 0.0 $vdd $t_en 2e-9]]
    if {$bias eq ""} {
        set bias [list 0.0 0.9 1.0 0.9]
    }
    if {$stop eq ""} {
        set stop [expr {[lindex $edges end-1] + 0.4 * [lindex $periods end]}]
    }

    set breaks {}
    if {$breakpoints} {
        set breaks [concat [breakpoints_of $clock] [breakpoints_of $enable] [breakpoints_of $bias]]
    }
    set times [sample_times $stop $step $breaks]
    write_table [file join $case_dir $name.txt] {time v(en) v(clkout) v(bias)} \
        [list $times [evaluate $enable $times] [evaluate $clock $times] [evaluate $bias $times]]

    if {$expect eq ""} {
        set expect [expected_figures $t_en $start $periods $duty $settled_index]
        lappend expect t_bias_us 0.0
    }
    write_expect [file join $case_dir $name.expect] [list args $arguments {*}$expect]
}

proc repeat_period {period count} {
    return [lrepeat $count $period]
}

file mkdir $case_dir
foreach old [glob -nocomplain -directory $case_dir *.txt *.expect] {
    file delete $old
}

# falling edge nearer the rising edge that starts the period
make_oscillator square_8mhz_duty40 [dict create periods [repeat_period 125e-9 16] duty 0.40]

# falling edge farther, unequal edges, a period that is no multiple of the step
make_oscillator square_5p3mhz_duty62 [dict create \
    periods [repeat_period [expr {1 / 5.3e6}] 12] duty 0.62 rise_time 2e-9 fall_time 0.5e-9]

# A slow start that passes through the band once (126 ns) and leaves it again,
# so the start is the sixth rise, where 125.5 ns begins.
make_oscillator slow_start [dict create \
    periods [concat {200e-9 160e-9 126e-9 140e-9 127.5e-9 125.5e-9 124.6e-9} [repeat_period 125e-9 10]] \
    settled_index 5]

# Coarse: 2.7 ns samples with no breakpoints on 2 ns edges. Interpolation
# puts up to 0.7 ns on a single period or pulse, against 0.01 ns on the means,
# so the per-edge figures get a wider tolerance here.
set expect [expected_figures 0.1e-6 0.2e-6 [repeat_period 125e-9 16] 0.45 0]
lappend expect t_bias_us 0.0 \
    tolerance {period_min_pct {absolute 0.7} pulse_min_pct {absolute 0.7}}
make_oscillator coarse_sampling [dict create \
    periods [repeat_period 125e-9 16] duty 0.45 rise_time 2e-9 fall_time 2e-9 step 2.7e-9 breakpoints 0 \
    expect $expect]

# fine: 0.1 ns samples on 0.2 ns edges
make_oscillator fine_sampling [dict create t_en 0.05e-6 start 0.1e-6 \
    periods [repeat_period 125e-9 9] duty 0.55 rise_time 0.2e-9 fall_time 0.2e-9 step 0.1e-9]

# Bias as an exponential with a 300 ns time constant. Its final value is the
# last sample, still 0.08% short of the asymptote, which moves the last exit
# from the band a few ns below tau ln 100.
set t_en 0.1e-6
set tau 0.3e-6
set bias_points {}
for {set i 0} {$i <= 500} {incr i} {
    set t [expr {$t_en + $i * 5e-9}]
    lappend bias_points $t [expr {1.2 * (1 - exp(-($t - $t_en) / $tau))}]
}
set expect [expected_figures $t_en 0.2e-6 [repeat_period 125e-9 16] 0.5 0]
set stop [expr {0.2e-6 + 16 * 125e-9 + 0.4 * 125e-9}]
set residue [expr {exp(-($stop - $t_en) / $tau)}]
lappend expect t_bias_us [expr {-$tau * log(1 - 0.99 * (1 - $residue)) * 1e6}]
make_oscillator bias_exponential [dict create \
    periods [repeat_period 125e-9 16] bias [list 0.0 0.0 {*}$bias_points] step 1e-9 expect $expect]

# A negative bias current that overshoots, dips and settles, so its last exit
# from the band is at 80% of the final segment, 1.4 us after enable.
set bias_points [list 0.0 0.0 $t_en 0.0 \
    [expr {$t_en + 0.5e-6}] -22e-6 [expr {$t_en + 1.0e-6}] -19e-6 [expr {$t_en + 1.5e-6}] -20e-6]
set expect [expected_figures $t_en 0.2e-6 [repeat_period 125e-9 16] 0.5 0]
lappend expect t_bias_us 1.4
make_oscillator bias_overshoot_negative [dict create \
    periods [repeat_period 125e-9 16] bias $bias_points expect $expect]

# Two enable windows, each a list of {period high} pairs from its first rise.
# The clock is low at each disable, as outbuf holds it. The bias falls away
# while disabled and comes back 0.3 us after the second enable, which must not
# count against the first enable's settling.
proc make_restart {name windows} {
    global case_dir vdd arguments
    set enable [list 0.0 0.0]
    set edges {}
    foreach window $windows {
        lassign $window t_en start pairs t_off
        lappend enable {*}[ramp_points 0.0 $vdd $t_en 2e-9]
        if {$t_off ne ""} {
            lappend enable {*}[ramp_points $vdd 0.0 $t_off 2e-9]
        }
        set t $start
        foreach pair $pairs {
            lassign $pair period high
            lappend edges $t rise [expr {$t + $high}] fall
            set t [expr {$t + $period}]
        }
        lappend edges $t rise [expr {$t + 0.5 * [lindex $pairs end 0]}] fall
        set stop [expr {$t + [lindex $pairs end 0]}]
    }
    set clock [clock_points $edges 1e-9 1e-9 $vdd]
    set bias [list 0.0 0.9]
    foreach window [lrange $windows 0 end-1] next [lrange $windows 1 end] {
        lappend bias [lindex $window 3] 0.9 [expr {[lindex $window 3] + 10e-9}] 0.0 \
            [lindex $next 0] 0.0 [expr {[lindex $next 0] + 0.3e-6}] 0.9
    }
    set times [sample_times $stop 1e-9 [concat [breakpoints_of $clock] [breakpoints_of $enable]]]
    write_table [file join $case_dir $name.txt] {time v(en) v(clkout) v(bias)} \
        [list $times [evaluate $enable $times] [evaluate $clock $times] [evaluate $bias $times]]
}

proc settled_pairs {count} {
    return [lrepeat $count {125e-9 62.5e-9}]
}

# The short period (118 ns) and the narrow pulse (30 ns high) come after the
# second enable, and the restart is the rise after the short period.
make_restart restart_short_second [list \
    [list 0.1e-6 0.2e-6 [settled_pairs 16] 2.3e-6] \
    [list 2.8e-6 3.0e-6 [concat {{118e-9 30e-9}} [settled_pairs 6]] {}]]
write_expect [file join $case_dir restart_short_second.expect] [list args $arguments \
    freq_mhz 8.0 duty_pct 50.0 t_start_us 0.1 t_bias_us 0.0 \
    period_min_pct [expr {100.0 * (118.0 / 125.0 - 1)}] pulse_min_pct 24.0 \
    t_restart_us [expr {(3.0e-6 + 118e-9 - 2.8e-6) * 1e6}]]

# The worst period (119 ns) and pulse (39 ns low) come after the first enable,
# and the second enable's 122 ns and 45 ns high are milder.
make_restart restart_short_first [list \
    [list 0.1e-6 0.2e-6 [concat {{119e-9 80e-9} {150e-9 75e-9}} [settled_pairs 14]] 2.3e-6] \
    [list 2.8e-6 3.0e-6 [concat {{122e-9 45e-9}} [settled_pairs 5]] {}]]
write_expect [file join $case_dir restart_short_first.expect] [list args $arguments \
    freq_mhz 8.0 duty_pct 50.0 t_start_us [expr {(0.2e-6 + 119e-9 + 150e-9 - 0.1e-6) * 1e6}] \
    t_bias_us 0.0 period_min_pct [expr {100.0 * (119.0 / 125.0 - 1)}] \
    pulse_min_pct [expr {100.0 * 39.0 / 125.0}] \
    t_restart_us [expr {(3.0e-6 + 122e-9 - 2.8e-6) * 1e6}]]

# three whole periods after the second enable
make_restart fail_restart_too_few [list \
    [list 0.1e-6 0.2e-6 [settled_pairs 16] 2.3e-6] \
    [list 2.8e-6 3.0e-6 [settled_pairs 3] {}]]

# failing inputs, edited copies of a short table
make_oscillator square_8mhz_short [dict create periods [repeat_period 125e-9 10] step 2e-9]
proc make_failure {name message {extra_arguments {}}} {
    global case_dir arguments
    write_expect [file join $case_dir $name.expect] \
        [list args [concat $arguments $extra_arguments] error $message]
}

proc rewrite {name source transform} {
    global case_dir
    set chan [open [file join $case_dir $source.txt] r]
    set text [read $chan]
    close $chan
    set text [apply [list text $transform] $text]
    set chan [open [file join $case_dir $name.txt] w]
    fconfigure $chan -translation lf
    puts -nonewline $chan $text
    close $chan
}

rewrite fail_truncated_row square_8mhz_short {
    string range $text 0 end-30
}
make_failure fail_truncated_row "truncated file"

rewrite fail_garbled_field square_8mhz_short {
    set lines [split $text \n]
    lset lines 200 [string map {e-07 e-O7} [lindex $lines 200]]
    join $lines \n
}
make_failure fail_garbled_field "non-numeric field"

rewrite fail_field_count square_8mhz_short {
    set lines [split $text \n]
    lset lines 300 "[lindex $lines 300]  1.00000000e+00"
    join $lines \n
}
make_failure fail_field_count "line 301 has 5 fields, expected 4"

rewrite fail_time_order square_8mhz_short {
    set lines [split $text \n]
    set swapped [lindex $lines 500]
    lset lines 500 [lindex $lines 501]
    lset lines 501 $swapped
    join $lines \n
}
make_failure fail_time_order "time not increasing"

rewrite fail_no_names square_8mhz_short {
    join [lrange [split $text \n] 1 end] \n
}
make_failure fail_no_names "not column names"

rewrite fail_empty square_8mhz_short {
    string cat
}
make_failure fail_empty "file is empty"

write_expect [file join $case_dir fail_missing_column.expect] [list \
    file square_8mhz_duty40.txt args {-vdd 1.8 -clock v(clkout) -enable v(en) -bias v(vb)} \
    error "no column v(vb)"]

make_failure fail_missing_file "no such file"

write_expect [file join $case_dir fail_missing_option.expect] [list \
    file square_8mhz_duty40.txt args {-clock v(clkout) -enable v(en)} error "missing option -vdd"]

make_failure fail_restart_too_few "too few periods after enable 2"

make_oscillator fail_no_enable [dict create periods [repeat_period 125e-9 12] t_en 9e-6 expect {}]
make_failure fail_no_enable "no enable edge"

# a waveform cut after six whole periods that ends cleanly
make_oscillator fail_too_few_periods [dict create periods [repeat_period 125e-9 6]]
make_failure fail_too_few_periods "too few periods"

make_oscillator fail_too_few_settled [dict create \
    periods [concat [lrepeat 6 150e-9] [repeat_period 125e-9 6]]]
make_failure fail_too_few_settled "6 whole settled periods"

# periods that grow 3% each
set periods {}
set period 100e-9
for {set i 0} {$i < 12} {incr i} {
    lappend periods $period
    set period [expr {$period * 1.03}]
}
make_oscillator fail_never_settles [dict create periods $periods]
make_failure fail_never_settles "never settles"

# two-table cases for range_post.tcl and supply_post.tcl
proc make_clock_table {path level periods duty} {
    set edges [clock_edges 0.2e-6 $periods $duty]
    set clock [clock_points $edges 1e-9 1e-9 $level]
    set enable [list 0.0 0.0 {*}[ramp_points 0.0 $level 0.1e-6 2e-9]]
    set stop [expr {[lindex $edges end-1] + 0.4 * [lindex $periods end]}]
    set times [sample_times $stop 1e-9 [concat [breakpoints_of $clock] [breakpoints_of $enable]]]
    write_table $path {time v(en) v(clkout)} \
        [list $times [evaluate $enable $times] [evaluate $clock $times]]
}

foreach old [glob -nocomplain -directory $case_dir -type d *] {
    file delete -force $old
}

# unequal frequencies and duty cycles, so a swapped file is caught
file mkdir [file join $case_dir range_pair]
make_clock_table [file join $case_dir range_pair code0.txt] 1.8 [repeat_period 250e-9 10] 0.44
make_clock_table [file join $case_dir range_pair code63.txt] 1.8 [repeat_period 80e-9 16] 0.56
write_expect [file join $case_dir range_pair.expect] [list \
    script range_post.tcl directory range_pair args {-vdd 1.8} \
    f_code0_mhz 4.0 f_code63_mhz 12.5 duty_code0_pct 44.0 duty_code63_pct 56.0]

file mkdir [file join $case_dir range_missing]
make_clock_table [file join $case_dir range_missing code0.txt] 1.8 [repeat_period 250e-9 10] 0.5
write_expect [file join $case_dir fail_range_missing.expect] [list \
    script range_post.tcl directory range_missing args {-vdd 1.8} error "code63.txt: no such file"]

# each table at its own supply, the faster one at 1.98 V
file mkdir [file join $case_dir supply_pair]
make_clock_table [file join $case_dir supply_pair vdd_low.txt] 1.62 [repeat_period 125e-9 16] 0.5
make_clock_table [file join $case_dir supply_pair vdd_high.txt] 1.98 [repeat_period [expr {125e-9 / 1.0125}] 16] 0.5
write_expect [file join $case_dir supply_pair.expect] [list \
    script supply_post.tcl directory supply_pair args {} \
    f_vdd_low_mhz 8.0 f_vdd_high_mhz 8.1 dfreq_pct 1.25]
