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

# the delay in place: outp meets the threshold 3 mV before each turn, so
# 1.875 ns before it at 1.6 V/us on outp
set figures [model::phase_figures [synthetic 3.2e6 3.2e6] 0.2e-6 1.9e-6 1.8]
set delay [model::turn_delay $figures [dict get $figures vth_high] [dict get $figures vth_low]]
check turn_delay {[near $delay 1.875e-9 2e-11]} $delay

# the dc sweeps give back the quad that made them, and the fit recovers it
set cases [file join $root tests cases model]
set dc [model::dc_figures [file join $cases good]]
lassign [model::conductances {kp_per_c 2.45e-4 theta 0.316} 1.508 [expr {1.508 - 0.1072 * 1.017 ** 18}] 0.3505 0.35] g18 gn18
check dc_g {[near [dict get [lindex $dc 18] g] $g18 1e-12]} [dict get [lindex $dc 18] g]
check dc_gn {[near [dict get [lindex $dc 18] gn] $gn18 1e-10]} [dict get [lindex $dc 18] gn]
check dc_table {[near [dict get [lindex $dc 63] dv] [expr {0.1072 * 1.017 ** 63}] 1e-9] && ![dict exists [lindex $dc 13] g]}
lassign [model::fit_quad $dc] quad residual
check quad_theta {[near [dict get $quad theta] 0.316 1e-4]} [dict get $quad theta]
check quad_scale {[near [dict get $quad kp_per_c] 2.45e-4 1e-8]} [dict get $quad kp_per_c]
check quad_residual {$residual < 1e-3} $residual

# a broken dc sweep fails
check dc_truncated {[fails_with {model::dc_figures [file join $cases truncated]} "*truncated*"]}
check dc_garbled {[fails_with {model::dc_figures [file join $cases garbled]} "*"]}
check dc_short {[fails_with {model::dc_figures [file join $cases short]} "*7 codes, 8 are needed*"]}
check dc_missing {[fails_with {model::dc_figures [file join $cases none]} "*no such file*"]}
check tran_truncated {[fails_with {measure::read_table [file join $cases tran_truncated.txt] -resumed} "*truncated*"]}
check tran_garbled {[fails_with {measure::read_table [file join $cases tran_garbled.txt] -resumed} "*"]}

# a quad that needs a negative mobility factor sits on its bound, and one
# point 2% off leaves a residual above 0.5%
set falling [lmap point $dc {
    if {[dict exists $point g]} {
        dict set point g [expr {[dict get $point g] * (1 - 0.3 * [dict get $point dv])}]
    }
    set point
}]
check quad_bound {[fails_with {model::fit_quad $falling} "*theta sits on its bound*"]}
set outlier [lreplace $dc 27 27 [dict set [lindex $dc 27] g [expr {1.02 * [dict get [lindex $dc 27] g]}]]]
check quad_outlier {[fails_with {model::fit_quad $outlier} "*exceeds 0.5%*"]}

# the comparator fit recovers the lag and overdrive that made two delays, at
# a slow and a fast ramp, in both orders
set slow [dict create g 6.0e6 gn 7.8e7 vin 0.387 wu 7.3e8 vos 1e-4 span 0.097]
set fast [dict create g 1.8e7 gn 6.8e7 vin 0.388 wu 7.3e8 vos 1e-4 span 0.097]
set delays [lmap turn [list $slow $fast] {model::delay_of 5e-9 0.4e-3 $turn}]
check delay_slower_ramp {[lindex $delays 0] > [lindex $delays 1]} $delays
foreach order {{0 1} {1 0}} {
    set turns [lmap i $order {lindex [list $slow $fast] $i}]
    set measured [lmap i $order {lindex $delays $i}]
    lassign [model::fit_comparator $turns $measured] comparator
    check comparator_tau_$order {[near [dict get $comparator tau_comparator] 5e-9 1e-12]} [dict get $comparator tau_comparator]
    check comparator_overdrive_$order {[near [dict get $comparator v_overdrive] 0.4e-3 1e-7]} [dict get $comparator v_overdrive]
}

# checks of the trim bench: the resumed code and the draw
check resumed_code {![catch {model::check_resumed_code {1e-6 17.0 2e-6 17.001} 17}]}
check resumed_code_wrong {[fails_with {model::check_resumed_code {1e-6 17.0 2e-6 16.0} 17} "*ran at code 16.000*"]}
check draw_same {![catch {model::check_draw 107.2 107.9}]}
check draw_apart {[fails_with {model::check_draw 107.2 108.3} "*108.300 mV*107.200 mV*"]}

# ngspice's failures reach the bench, with and without a log error line
set folder [file join $root build tests model]
file mkdir $folder
set deck [file join $folder broken.sp]
set chan [open $deck w]
puts $chan "broken deck\nr1 a 0 1k\nxmissing a 0 no_such_cell\n.control\nop\n.endc\n.end"
close $chan
check ngspice_fails {[fails_with {model::run_ngspice $deck [file join $folder broken.log]} "*ngspice*"]}
check ngspice_missing_deck {[fails_with {model::run_ngspice [file join $folder none.sp] [file join $folder none.log]} "*ngspice*"]}

# a transient paused and resumed repeats its pause row
set resumed [file join $root tests cases resumed_table.txt]
set table [measure::read_table $resumed -resumed]
check resumed_rows {[measure::column $table v(a)] eq {1.0 2.0 3.0 4.0}} [measure::column $table v(a)]
check resumed_plain_fails {[fails_with {measure::read_table $resumed} "*time not increasing*"]}

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
