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
# before it turns. A drift (1/s) speeds the oscillator up as it runs.
proc synthetic {slope_up slope_down args} {
    array set o {wu 7e8 vos 1e-3 vin 0.3875 high 0.398 low 0.302 cm 0.345 dv 0.18 stop 2e-6 step 0.25e-9 vdd 1.8 drift 0}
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
        set phase [expr {fmod($t + 0.5 * $o(drift) * $t * $t, $rise + $fall)}]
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

# the comparator's offsets from its slow sweeps, and a clipped search
set trips [model::trip_offsets [measure::read_table [file join $cases trips_good.txt]] 1.8 0.08]
check trip_high {[near [lindex $trips 0] -5e-3 1e-6]} $trips
check trip_low {[near [lindex $trips 1] 3e-3 1e-6]} $trips
check trip_span {[near [lindex $trips 3] [expr {0.3994 - 5e-3 - 0.3031 - 3e-3}] 1e-6]} $trips
check trip_clipped {[fails_with {model::trip_offsets [measure::read_table [file join $cases trips_clipped.txt]] 1.8 0.08} "*clipped*high trip lies -79.500 mV*"]}
check trip_never {[fails_with {model::trip_offsets [measure::read_table [file join $cases trips_never.txt]] 1.8 0.08} "*clipped*rose 0 and fell 0 times*"]}

# the driven ramps give back the delays of a lag of 3 ns and an overdrive of
# 0.4 mV, and the fit recovers them; a table short of an edge fails
set slopes {0.5e6 1e6 2e6 3.5e6}
set points [model::driven_delays [measure::read_table [file join $cases driven_good.txt]] {-5e-3 5e-3} $slopes]
set expected [model::lag_delay 3e-9 0.4e-3 2e6]
check driven_delay {[near [dict get [lindex $points 2] delay_rise] $expected 2e-12] && [near [dict get [lindex $points 2] delay_fall] $expected 2e-12]} [lindex $points 2]
check driven_slope {[near [dict get [lindex $points 0] slope_fall] 0.5e6 1e2]} [lindex $points 0]
check driven_short {[fails_with {model::driven_delays [measure::read_table [file join $cases driven_short.txt]] {-5e-3 5e-3} $slopes} "*0 delays of the fall edge at 3.50 mV/ns*"]}
set fit_points [lmap point $points {dict create slope [dict get $point slope_rise] delay [dict get $point delay_rise] span 0.1}]
set comparator [model::fit_lag $fit_points]
check lag_tau {[near [dict get $comparator tau_comparator] 3e-9 3e-12]} [dict get $comparator tau_comparator]
check lag_overdrive {[near [dict get $comparator v_overdrive] 0.4e-3 1e-6]} [dict get $comparator v_overdrive]
check delay_slower_ramp {[model::lag_delay 3e-9 0.4e-3 0.5e6] > [model::lag_delay 3e-9 0.4e-3 3.5e6]}

# a lag beyond its bound, and delays that no lag and overdrive meet
set slow [lmap point $fit_points {dict set point delay [expr {[dict get $point delay] + 60e-9}]}]
check lag_bound {[fails_with {model::fit_lag $slow} "*tau_comparator sits on its bound*"]}
set bent [lmap point $fit_points delay {3e-9 1e-9 3e-9 1e-9} {dict set point delay $delay}]
check lag_residual {[fails_with {model::fit_lag $bent} "*exceeds 0.5%*"]}

# the delays in place after each trip point: 4 ns to the reversal of the
# reference and 2 ns from it to the turn, and a turn with no reversal before it
set turns {}
foreach t {100e-9 200e-9 300e-9 400e-9} sign {1 -1 1 -1} {
    set level [expr {$sign * 0.1}]
    lappend turns [list $t [expr {$sign * 1e6}] [expr {$level - $sign * 1e6 * ($t - 6e-9)}] [expr {$t - 20e-9}]]
}
set phase [dict create turns $turns vcm_out 0.35]
set inplace [model::reversal_delays [measure::read_table [file join $cases reversal_good.txt]] $phase {0.40 0.30}]
check reversal_comparator {[near [dict get $inplace comparator] 4e-9 1e-12]} $inplace
check reversal_turn {[near [dict get $inplace turn] 2e-9 1e-12]} $inplace
check reversal_missing {[fails_with {model::reversal_delays [measure::read_table [file join $cases reversal_missing.txt]] $phase {0.40 0.30}} "*no reversal of the reference across the quad*turn at 3e-07 s*"]}

# the integrator's turn moves the model's turn by its time constant and not
# its reversal, the fit finds a time constant back from its delay, and a
# transistor turn sooner than the model's with none sits on its bound
set reversal {g 4.22e6 gn 4.38e7 vin 0.391 wu 6.1e8 vos 0 span 0.0987 half 140e-9}
lassign [model::delay_of 5.4e-9 0.64e-3 $reversal] plain plain_reversal
lassign [model::delay_of 5.4e-9 0.64e-3 [dict merge $reversal {tau_turn 0.3e-9}]] turned turned_reversal
check turn_shift {[near [expr {$turned - $plain}] 0.3e-9 5e-12] && [near $turned_reversal $plain_reversal 1e-12]} "$plain $turned"
set turn [model::fit_turn 5.4e-9 0.64e-3 [dict create 0 [dict merge $reversal [dict create tran_turn [expr {$turned - $turned_reversal}]]]]]
check turn_fit {[near [dict get $turn 0 tau_turn] 0.3e-9 2e-12]} $turn
check turn_bound {[fails_with {model::fit_turn 5.4e-9 0.64e-3 [dict create 0 [dict merge $reversal [dict create tran_turn [expr {$plain - $plain_reversal - 0.1e-9}]]]]} "*integrator's turn at code 0*sits on its bound*"]}

# The comparator's check at codes 0 and 63: the driven ramps' lag against
# the delay in place. A lag wrong by a factor of 2 fails it.
set measured [model::lag_delay 5.4e-9 0.64e-3 2.35e6]
set healthy [model::comparator_check 5.4e-9 0.64e-3 2.35e6 [expr {$measured + 0.1e-9}] 54e-9]
check comparator_check_met {![catch {model::check_delays [dict create 0 $healthy 63 $healthy]}]} $healthy
set doubled [model::comparator_check 10.8e-9 0.64e-3 2.35e6 $measured 54e-9]
check comparator_check_doubled {[fails_with {model::check_delays [dict create 0 $healthy 63 $doubled]} "*comparator's delay*at code 63 is*in place against*more than 0.5%*"]} $doubled

# the sweep reads the comp bench's figures: three slopes, one, or a plain
# failure on a missing name
set blocks {offset_high_mv -1.0 offset_low_mv 1.0 vth_high_v 0.399 vth_low_v 0.301
    delay_rise_ns 2.0 delay_fall_ns 2.2 q_delay_rise_ns 0.3 q_delay_fall_ns 0.3
    ugb_q0_mhz 150 offset_chopped_mv 0.1 out_cm_q0_v 0.35}
set single [model::fit_blocks $dc 3e-12 $blocks]
check blocks_single {[near [dict get $single tau_comparator] [expr {2.4e-9 / log(2)}] 1e-12] && [near [dict get $single v_offset_difference] 2e-3 1e-9]}
set three $blocks
foreach {name value} {delay_rise_slow_ns 2.2 delay_fall_slow_ns 2.4 delay_rise_fast_ns 1.9 delay_fall_fast_ns 2.1} {
    dict set three $name [expr {$value + 0.0}]
}
foreach {name} {delay_rise_slow_ns delay_fall_slow_ns delay_rise_fast_ns delay_fall_fast_ns delay_rise_ns delay_fall_ns} slope {0.7e6 0.7e6 3.5e6 3.5e6 2e6 2e6} {
    dict set three $name [expr {1e9 * [model::lag_delay 3e-9 0.5e-3 $slope] - 0.3}]
}
set fitted [model::fit_blocks $dc 3e-12 $three]
check blocks_three {[near [dict get $fitted tau_comparator] 3e-9 1e-11] && [near [dict get $fitted v_overdrive] 0.5e-3 1e-6]} "[dict get $fitted tau_comparator] [dict get $fitted v_overdrive]"
check blocks_missing {[fails_with {model::fit_blocks $dc 3e-12 [dict remove $blocks offset_low_mv]} "the block benches printed no offset_low_mv"]}
check blocks_half {[fails_with {model::fit_blocks $dc 3e-12 [dict remove $three delay_fall_fast_ns]} "the block benches printed no delay_fall_fast_ns"]}

# a sample out of the trim's range fails with its figures
check range_met {![catch {model::check_range 7.0 8.3}]}
check range_low {[fails_with {model::check_range 3.1 7.5} "*out of the trim's range*7.5000 MHz*"]}
check range_high {[fails_with {model::check_range 8.3 17.0} "*out of the trim's range*code 0 runs at 8.3000 MHz*"]}
set frequency [model::window_frequency [synthetic 3.2e6 3.2e6] 0.2e-6 1.9e-6 1.8]
check range_frequency {[near $frequency [expr {1 / (2 * 0.192 / 3.2)}] 1e-3]} $frequency
check range_frequency_short {[fails_with {model::window_frequency [synthetic 3.2e6 3.2e6] 0.2e-6 0.25e-6 1.8} "*edges of Q*"]}

# a settled stretch passes, one whose ramp still speeds up fails with its
# spread, an offset moves the trip point and not the threshold, and an
# offset that outp never reaches before the turn leaves no threshold
check settled {![catch {model::check_settled [model::phase_figures [synthetic 3.2e6 3.2e6] 0.2e-6 1.9e-6 1.8]}]}
set drifting [model::phase_figures [synthetic 3.2e6 3.2e6 drift 2e3] 0.2e-6 1.9e-6 1.8]
check unsettled {[fails_with {model::check_settled $drifting} "*last three periods spread by*has not settled*"]} [dict get $drifting settle_spread_pct]
set shifted [model::phase_figures [synthetic 3.2e6 3.2e6] 0.2e-6 1.9e-6 1.8 {1e-3 -1e-3}]
check offset_threshold {[near [dict get $shifted vth_high] 0.39 1e-6] && [near [dict get $shifted vth_low] 0.30 1e-6]}
set delay [model::turn_delay $shifted 0.391 0.299]
check offset_delay {[near $delay 1.25e-9 2e-11]} $delay
check offset_missing {[fails_with {model::phase_figures [synthetic 3.2e6 3.2e6] 0.2e-6 1.9e-6 1.8 {20e-3 0}} "*meets the trip point before a turn on its rise 0 times*"]}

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
