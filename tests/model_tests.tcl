#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]

set passed 0
set failed 0

proc check {name condition {detail ""}} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fails_with {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return 0
    }
    return [string match $pattern $message]
}

# Synthetic oscillator: a triangle of slope +slope_up and -slope_down on the
# differential output, Q and CLKOUT high on the rising ramp, the virtual
# grounds at slope / wu - vos on each ramp, and the comparator's threshold
# node stepping at each reversal to a level that the ramp crosses 3 mV
# before it turns.
proc synthetic {slope_up slope_down args} {
    array set o {wu 7e8 vos 1e-3 vin 0.3875 high 0.398 low 0.302 cm 0.345 dv 0.18 stop 2e-6 step 0.25e-9 vdd 1.8}
    array set o $args
    set names {time v(xdut.q) v(clkout) v(xdut.outp) v(xdut.outn) v(xdut.in1) v(xdut.in2)
               v(xdut.xint.vg1) v(xdut.xint.vg2) v(xdut.vth) v(xdut.vth_h) v(xdut.vth_l)
               v(xdut.vc1) v(xdut.vc2) i(vdd)}
    set swing [expr {2 * ($o(high) - $o(low))}]
    set rise [expr {$swing / $slope_up}]
    set fall [expr {$swing / $slope_down}]
    set columns [lrepeat [llength $names] {}]
    set t 0.0
    while {$t <= $o(stop)} {
        set phase [expr {fmod($t, $rise + $fall)}]
        if {$phase < $rise} {
            set vo [expr {-$swing / 2 + $slope_up * $phase}]
            set q $o(vdd)
            set vx [expr {$slope_up / $o(wu) - $o(vos)}]
            set vin $o(vin)
            set vth [expr {$o(cm) + $o(high) - $o(low) - 0.003 - $swing / 4}]
        } else {
            set vo [expr {$swing / 2 - $slope_down * ($phase - $rise)}]
            set q 0.0
            set vx [expr {-$slope_down / $o(wu) + $o(vos)}]
            set vin [expr {-$o(vin)}]
            set vth [expr {$o(cm) - $o(high) + $o(low) + 0.003 + $swing / 4}]
        }
        set row [list $t $q $q [expr {$o(cm) + $vo / 2}] [expr {$o(cm) - $vo / 2}] \
            [expr {0.35 + $vin / 2}] [expr {0.35 - $vin / 2}] \
            [expr {0.31 + $vx / 2}] [expr {0.31 - $vx / 2}] $vth 0.391 0.308 \
            1.5 [expr {1.5 - $o(dv)}] -5e-4]
        set index 0
        foreach value $row {
            lset columns $index end+1 $value
            incr index
        }
        set t [expr {$t + $o(step)}]
    }
    set table [dict create path synthetic names $names]
    foreach name $names column $columns {
        dict set table column $name $column
    }
    return $table
}

# symmetric ramps: 8 MHz, slope and ota error known
set table [synthetic 3.2e6 3.2e6]
set figures [model::phase_figures $table 0.2e-6 1.9e-6 1.8]
check freq_symmetric {[near [dict get $figures freq_mhz] [expr {1 / (2 * 0.192 / 3.2)}] 1e-3]} [dict get $figures freq_mhz]
check slope_symmetric {[near [dict get $figures slope] 3.2e6 1e3]} [dict get $figures slope]
check ota_error {[near [dict get $figures vx] [expr {3.2e6 / 7e8 - 1e-3}] 1e-7]} [dict get $figures vx]
check vin {[near [dict get $figures vin] 0.3875 1e-6]}
check vth_high {[near [dict get $figures vth_high] 0.39 1e-6]} [dict get $figures vth_high]
check vth_low {[near [dict get $figures vth_low] 0.30 1e-6]} [dict get $figures vth_low]
check dv {[near [dict get $figures dv] 0.18 1e-9]}
check idd {[near [dict get $figures idd] 5e-4 1e-12]}
check duty_symmetric {[near [dict get $figures duty_pct] 50 0.1]} [dict get $figures duty_pct]

# unequal ramps in both orders: duty follows the rising ramp, the slope is
# the mean of the two magnitudes
foreach {up down duty} {4e6 2e6 33.333 2e6 4e6 66.667} {
    set figures [model::phase_figures [synthetic $up $down] 0.2e-6 1.9e-6 1.8]
    check duty_${up}_$down {[near [dict get $figures duty_pct] $duty 0.1]} [dict get $figures duty_pct]
    check slope_${up}_$down {[near [dict get $figures slope] 3e6 1e3]} [dict get $figures slope]
}

# too short a stretch fails
check short_stretch {[fails_with {model::phase_figures $table 0.2e-6 0.45e-6 1.8} "*edges of Q*"]}

# line fit, and the ota figures through it
lassign [model::line_fit {1 2 3} {5 7 9}] slope intercept
check line_fit {[near $slope 2 1e-12] && [near $intercept 3 1e-12]}
check line_fit_degenerate {[fails_with {model::line_fit {1 1} {2 3}} "*share one abscissa*"]}

# steps: both orders of unequal steps, and a falling step
lassign [model::steps {10 10.1 10.3}] high low
check steps_order_a {[near $high [expr {100 * (10.3 / 10.1 - 1)}] 1e-9] && [near $low 1.0 1e-9]}
lassign [model::steps {10 10.2 10.3}] high low
check steps_order_b {[near $high 2.0 1e-9] && [near $low [expr {100 * (10.3 / 10.2 - 1)}] 1e-9]}
lassign [model::steps {10 9.9 10.3}] high low
check steps_falling {$low < 0} $low
check steps_empty {[fails_with {model::steps {10}} "*two or more*"]}

# the quad fit recovers the parameters that made the slopes
set truth [dict create vc1 1.5 wu 7e8 vos -1.2e-3 a0 2000.0 kp_per_c 7.1e7 theta 0.31 vt0 $model::vt0]
set phases {}
foreach dv {0.11 0.185 0.31} {
    set phase [dict create dv $dv vin 0.3875 vcm_in 0.35 vcm_ground 0.312]
    dict set phase slope [model::slope_of $truth $phase]
    lappend phases $phase
}
set start [dict merge $truth {kp_per_c 6.5e7 theta 0.2 vos 0}]
set fitted [model::fit_quad $start $phases]
check quad_theta {[near [dict get $fitted theta] 0.31 1e-4]} [dict get $fitted theta]
check quad_vos {[near [dict get $fitted vos] -1.2e-3 1e-7]} [dict get $fitted vos]
check quad_scale {[near [dict get $fitted kp_per_c] 7.1e7 1e3]} [dict get $fitted kp_per_c]

# a transient paused and resumed repeats its pause row
set resumed [file join $root tests cases resumed_table.txt]
set table [measure::read_table $resumed -resumed]
check resumed_rows {[measure::column $table v(a)] eq {1.0 2.0 3.0 4.0}} [measure::column $table v(a)]
check resumed_plain_fails {[fails_with {measure::read_table $resumed} "*time not increasing*"]}

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
