#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

# Stretches of the transistor run, code, step time and window (s). The
# first starts at 2.2 us, where the last three periods at code 63 agree
# within 0.1% with room at ss_hot (0.092% from 2 us). After the step from code 63 to 0 the regulator
# and the string drift for about 1.5 us at ss_hot, so the code-0 window
# starts 1 us after its step and holds 1.4 us, three periods at 2.5 MHz
# whatever their phase. The window at the chosen code starts 0.9 us after its
# step, and so do those of the smaller steps of the agree bench, whose code-48
# window spread by 0.103% at ss_hot when it started 0.7 us after. The model is fitted at codes 63 and 0 alone, and codes 16, 32 and
# 48 are predictions.
set fit_schedule {
    63 0      {2.2e-6 2.7e-6}
    0  2.7e-6 {3.7e-6 5.1e-6}
}
set agree_schedule {
    16 5.1e-6 {6.0e-6 6.8e-6}
    32 6.8e-6 {7.7e-6 8.3e-6}
    48 8.3e-6 {9.2e-6 9.7e-6}
}
set fit_end 5.1e-6
set chosen_window {6.0e-6 6.6e-6}

# The comparator's own instance before the transient: slow sweeps of outp,
# 20 mV/us, through a window about each threshold, then driven ramps through
# its trip points at these slopes (V/s), which span codes 0 and 63 at the
# slowest and fastest corners.
set trip_window 0.08
set driven_slopes {0.5e6 1e6 2e6 3.5e6}
set enable_time 100e-9

# the model's start at each code, run long enough for five periods after
# 0.5 us at 3 MHz
set model_stop 2.5e-6

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# the clock load's cell, copied from the kit into the run folder
proc load_cell {folder} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [read_file $library]
    if {![regexp {(?s)\.subckt sky130_fd_sc_hd__clkbuf_4 .*?\.ends} $text cell]} {
        fail "no sky130_fd_sc_hd__clkbuf_4 in $library"
    }
    set path [file join $folder clkbuf_4.spice]
    write_file $path "$cell\n"
    return $path
}

# The transistor run. With EN held high, one operating point gives the
# string's table, and three dc sweeps over every ninth code give the quad's
# conductances on the oscillator's own instances: the virtual grounds are
# forced to 0.35 V, the decision is held low and then high, and the last
# sweep splits the grounds by 10 mV. The transient then visits the codes of
# the schedule and, for the trim bench, pauses while the model search picks
# the code it ends at.
# Tie the decision and the integrator outputs down for the sweeps only. Left
# free, the loop has no static state that Newton finds, and a sweep fell back
# to a transient operating point that ran for minutes.
proc transistor_deck {folder vdd mode} {
    global fit_schedule agree_schedule fit_end chosen_window
    set probes [join $model::probes]
    set statics [join $model::statics]
    set ties {rhold_decision rhold_outp rhold_outn rforce_1 rforce_2}
    set lines [list "telrix whole oscillator for the model fit" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [load_cell $folder]" \
        ".include [file join $model::root spice integ.spice]" \
        ".include [file join $model::root spice telrix_osc.spice]" \
        ".include [file join $model::root benches fixture.spice]" \
        ".param code=63 en_initial=0 t_disable=1" \
        "vhold_decision hold_decision 0 0" \
        "rhold_decision xdut.decision hold_decision 1e15" \
        "vhold_outp hold_outp 0 dc 0.35 ac 0.5" \
        "vhold_outn hold_outn 0 dc 0.35 ac 0.5 180" \
        "rhold_outp xdut.outp hold_outp 1e15" \
        "rhold_outn xdut.outn hold_outn 1e15" \
        "vforce_1 force_1 0 0.35" \
        "vforce_2 force_2 0 0.35" \
        "rforce_1 xdut.xint.vg1 force_1 1e15" \
        "rforce_2 xdut.xint.vg2 force_2 1e15" \
        "vforce_threshold force_threshold 0 dc 0.4 pwl(0 0.4 1 0.4)" \
        "rforce_threshold xdut.vth force_threshold 1e15" \
        ".control" \
        "set num_threads=1" \
        "save $probes $statics $model::taps v(code_level) v(xdut.decision)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "let levels = vector(2)" \
        "alter venable_hold dc = $vdd"]
    foreach tie $ties {
        lappend lines "alter $tie = 1"
    }
    # The string carries no current into the tree, so one operating point
    # gives the level of every tap. Two codes make a table that reads back.
    lappend lines "dc vcode 31 32 1" "wrdata [file join $folder dc_taps.txt] v(xdut.vc1) $model::taps" \
        "let levels\[0\] = v(xdut.vth_h)\[1\]" "let levels\[1\] = v(xdut.vth_l)\[1\]"
    foreach {name decision split step} [list low 0 0 9 high $vdd 0 9 split $vdd 0.005 9] {
        lappend lines \
            "alter vhold_decision dc = $decision" \
            "alter vforce_1 dc = [expr {0.35 + $split}]" \
            "alter vforce_2 dc = [expr {0.35 - $split}]" \
            "dc vcode 0 63 $step" \
            "wrdata [file join $folder dc_$name.txt] $statics"
    }
    # integrating capacitance of each side at code 32, from the current that
    # a differential output swing drives into the held virtual grounds
    lappend lines "alter vcode dc = 32" "ac lin 1 1meg 1meg" \
        "let capacitance = abs(imag(i(vforce_1) - i(vforce_2))) / (2 * pi * 1e6)" \
        "print capacitance" "alter vcode dc = 63"
    if {$mode ne "dc"} {
        lappend lines {*}[comparator_lines $folder $vdd]
    }
    lappend lines "alter venable_hold dc = 0" "alter vhold_decision dc = 0" \
        "alter vforce_1 dc = 0.35" "alter vforce_2 dc = 0.35"
    foreach tie $ties {
        lappend lines "alter $tie = 1e15"
    }
    if {$mode eq "dc"} {
        lappend lines ".endc" ".end"
        set deck [file join $folder transistor.sp]
        write_file $deck "[join $lines \n]\n"
        return $deck
    }

    # ngspice warns that these pauses lie before the dc sweep's last value
    # and drops their breakpoints, but keeps the pauses, which then fall on
    # the first time point past each one.
    set steps {}
    foreach {code step window} $fit_schedule {
        if {$step > 0} {
            lappend steps $step $code
        }
    }
    if {$mode eq "agree"} {
        foreach {code step window} $agree_schedule {
            lappend steps $step $code
        }
        set stop_time [lindex $window 1]
    } else {
        lappend steps $fit_end chosen
        set stop_time [lindex $chosen_window 1]
    }
    foreach {t code} $steps {
        lappend lines "stop when time = $t"
    }
    lappend lines "tran 1n $stop_time 0 5n"
    foreach {t code} $steps {
        if {$code eq "chosen"} {
            lappend lines \
                "wrdata [file join $folder fit.txt] $probes" \
                "set simulation_plot = \$curplot" \
                "shell tclsh [file join $model::root tcl model_bench.tcl] choose $folder $vdd" \
                "load [file join $folder choice.raw]" \
                "let chosen = mean(code)" \
                "echo chosen code \$&chosen" \
                "alter vcode dc = \$&chosen" \
                "setplot \$simulation_plot"
        } else {
            lappend lines "alter vcode dc = $code"
        }
        lappend lines "resume"
    }
    lappend lines "wrdata [file join $folder tran.txt] $probes v(code_level)" ".endc" ".end"
    set deck [file join $folder transistor.sp]
    write_file $deck "[join $lines \n]\n"
    return $deck
}

# The comparator on its own instance, with the integrator held and EN
# high. Outp and outn are held through 0.01 ohm here, since the ota, open
# and chopped, drives up to 20 mA into the hold and would move outp by 20 mV
# through 1 ohm. The slow sweeps hold the threshold node at each tap level
# and leave the decision free. The driven ramps then run through the trip
# points that the sweeps found, rising past the high one and falling past
# the low one at each slope, with the threshold loop free.
proc comparator_lines {folder vdd} {
    global trip_window driven_slopes
    set half [expr {$vdd / 2}]
    set lines [list "alter rhold_decision = 1e15" "alter rhold_outp = 0.01" "alter rhold_outn = 0.01" \
        "alter rforce_threshold = 1" "alter @ven\[pwl\] = \[ 0 0 1 0 \]" \
        "let high_level = levels\[0\]" "let low_level = levels\[1\]" \
        "let high_start = levels\[0\] - $trip_window" "let high_end = levels\[0\] + $trip_window" \
        "let low_start = levels\[1\] - $trip_window" "let low_end = levels\[1\] + $trip_window"]
    set sweep [expr {2 * $trip_window / 20e3}]
    set t1 [expr {0.2e-6 + $sweep}]
    set t2 [expr {$t1 + $sweep}]
    set t3 [expr {$t2 + 0.2e-6}]
    set t4 [expr {$t3 + 0.2e-6}]
    set t5 [expr {$t4 + $sweep}]
    set t6 [expr {$t5 + $sweep}]
    lappend lines "alter vhold_outp dc = \$&high_start" "alter vforce_threshold dc = \$&high_level" \
        "alter @vhold_outp\[pwl\] = \[ 0 \$&high_start 0.2u \$&high_start $t1 \$&high_end $t2 \$&high_start $t3 \$&low_start $t4 \$&low_start $t5 \$&low_end $t6 \$&low_start \]" \
        "alter @vforce_threshold\[pwl\] = \[ 0 \$&high_level $t2 \$&high_level $t3 \$&low_level \]" \
        "tran 10n $t6 0 0.2u" \
        "wrdata [file join $folder trips.txt] v(xdut.decision) v(xdut.outp) v(xdut.vth)" \
        "let difference = v(xdut.outp) - v(xdut.vth)"
    foreach name {high low} count {1 2} {
        foreach edge {rise fall} {
            lappend lines "meas tran ${name}_$edge when v(xdut.decision) = $half $edge = $count" \
                "meas tran ${name}_${edge}_offset find difference at = ${name}_$edge"
        }
    }

    # driven ramps, each from below the low trip point past the high one and
    # back, with a margin past each that grows with the slope
    lappend lines "alter rforce_threshold = 1e15" \
        "let trip_high = levels\[0\] + (high_rise_offset + high_fall_offset) / 2" \
        "let trip_low = levels\[1\] + (low_rise_offset + low_fall_offset) / 2" \
        "let span = trip_high - trip_low" "let level_0 = trip_low - 0.01" "let time_0 = 20e-9"
    set points [list 0 {$&level_0} {$&time_0} {$&level_0}]
    set index 0
    foreach slope $driven_slopes {
        set margin [expr {5e-3 + 12e-9 * $slope}]
        foreach step [list 10e-9 "(span + [expr {2 * $margin}]) / $slope" "(span + [expr {2 * $margin}]) / $slope"] \
                level [list "trip_low - $margin" "trip_high + $margin" "trip_low - $margin"] {
            set previous $index
            incr index
            lappend lines "let time_$index = time_$previous + $step" "let level_$index = $level"
            lappend points "\$&time_$index" "\$&level_$index"
        }
    }
    lappend lines "let driven_stop = time_$index + 10e-9" "alter vhold_outp dc = \$&level_0" \
        "alter @vhold_outp\[pwl\] = \[ [join $points] \]" \
        "tran 0.1n \$&driven_stop 0 2n" \
        "wrdata [file join $folder driven.txt] v(xdut.outp) v(xdut.vth) v(xdut.in1) v(xdut.in2)" \
        "alter @ven\[pwl\] = \[ 0 0 100n 0 100.2n $vdd 1 $vdd 1.0000000002 0 1.0000005 0 1.0000005002 $vdd \]"
    return $lines
}

# the comparator's offsets from its trip sweeps and its lag and overdrive
# from the driven ramps, as a dict for the fit
proc comparator_figures {folder vdd} {
    global trip_window driven_slopes
    lassign [model::trip_offsets [measure::read_table [file join $folder trips.txt]] $vdd $trip_window] high low spread span
    set points [model::driven_delays [measure::read_table [file join $folder driven.txt]] [list $high $low] $driven_slopes]
    set fit_points [lmap point $points {
        dict create span $span \
            slope [expr {([dict get $point slope_rise] + [dict get $point slope_fall]) / 2}] \
            delay [expr {([dict get $point delay_rise] + [dict get $point delay_fall]) / 2}]
    }]
    return [dict merge [model::fit_lag $fit_points] [dict create offset_high $high offset_low $low \
        fit_sweep_spread $spread fit_driven $points]]
}

# settled stretches of one schedule in a transistor table
proc stretches {table schedule vdd offsets} {
    set phases [dict create]
    foreach {code step window} $schedule {
        set phase [model::phase_figures $table {*}$window $vdd $offsets]
        figure tran_settle_spread_code${code}_pct [dict get $phase settle_spread_pct]
        model::check_settled $phase
        dict set phases $code $phase
    }
    return $phases
}

# first CLKOUT edge after EN, less half a period: the model's start timer
proc start_time {table vdd period} {
    global enable_time
    set rises [measure::crossings [measure::scale $table] [measure::column $table v(clkout)] [expr {$vdd / 2}] rise]
    if {[llength $rises] == 0} {
        fail "CLKOUT never rose in the transistor run"
    }
    return [expr {[lindex $rises 0] - $enable_time - $period / 2}]
}

# Fit from the transistor run's files at codes 63 and 0, written as a model
# card. The table is fit.txt in the paused trim run and tran.txt otherwise.
# The frequencies at codes 0 and 63 come first, so that a sample out of the
# trim's range fails with them.
proc fit_model {folder vdd file} {
    global fit_schedule
    set table [measure::read_table [file join $folder $file] -resumed]
    foreach {code step window} $fit_schedule {
        set frequency($code) [model::window_frequency $table {*}$window $vdd]
        figure tran_freq_code${code}_mhz $frequency($code)
    }
    model::check_range $frequency(0) $frequency(63)
    set comparator [comparator_figures $folder $vdd]
    print_comparator $comparator
    set offsets [list [dict get $comparator offset_high] [dict get $comparator offset_low]]
    set phases [stretches $table $fit_schedule $vdd $offsets]
    set period [expr {1e-6 / [dict get $phases 63 freq_mhz]}]
    set trips [model::trips $phases $comparator]
    set inplace [dict create]
    foreach code {0 63} {
        dict set inplace $code [model::reversal_delays $table [dict get $phases $code] $trips]
    }
    set parameters [model::fit [model::dc_figures $folder] $phases [start_time $table $vdd $period] $comparator $inplace]
    print_fit $parameters $phases
    set osdi [model::compile $folder]
    write_file [file join $folder model_card.spice] "[model::card fitted $parameters]\n"
    return [list $parameters $phases $osdi $table $offsets]
}

set output stdout

proc figure {name value} {
    puts $::output [format "%s = %.6g" $name $value]
}

# the comparator's figures on its own instance
proc print_comparator {comparator} {
    set high [expr {1e3 * [dict get $comparator offset_high]}]
    set low [expr {1e3 * [dict get $comparator offset_low]}]
    figure offset_high_mv $high
    figure offset_low_mv $low
    figure offset_difference_mv [expr {$low - $high}]
    figure offset_sweep_spread_mv [expr {1e3 * [dict get $comparator fit_sweep_spread]}]
    set index 0
    foreach point [dict get $comparator fit_driven] {
        incr index
        figure driven_slope${index}_mv_per_ns [expr {1e-6 * ([dict get $point slope_rise] + [dict get $point slope_fall]) / 2}]
        figure driven_delay_rise${index}_ns [expr {1e9 * [dict get $point delay_rise]}]
        figure driven_delay_fall${index}_ns [expr {1e9 * [dict get $point delay_fall]}]
    }
    figure fit_tau_comparator_ns [expr {1e9 * [dict get $comparator tau_comparator]}]
    figure fit_v_overdrive_mv [expr {1e3 * [dict get $comparator v_overdrive]}]
    figure fit_comparator_residual_pct [dict get $comparator fit_comparator_residual_pct]
    figure fit_comparator_residual_ns [dict get $comparator fit_comparator_residual_ns]
}

proc print_fit {parameters phases} {
    dict for {code check} [dict get $parameters fit_delay_checks] {
        figure tran_reversal_code${code}_ns [expr {1e9 * [dict get $check comparator_tran]}]
        figure model_reversal_code${code}_ns [expr {1e9 * [dict get $check comparator_model]}]
        figure comparator_check_code${code}_ns [expr {1e9 * ([dict get $check comparator_model] - [dict get $check comparator_tran])}]
        figure comparator_check_code${code}_pct [dict get $check comparator_share_pct]
        figure tran_turn_code${code}_ns [expr {1e9 * [dict get $check turn_tran]}]
        figure model_turn_code${code}_ns [expr {1e9 * [dict get $check turn_model]}]
        figure fit_tau_turn_code${code}_ns [expr {1e9 * [dict get $check tau_turn]}]
        figure tran_delay_code${code}_ns [expr {1e9 * [dict get $check tran]}]
        figure model_delay_code${code}_ns [expr {1e9 * [dict get $check model]}]
        figure delay_check_code${code}_pct [dict get $check share_pct]
    }
    foreach code [lsort -integer [dict keys $phases]] {
        set phase [dict get $phases $code]
        figure tran_slope_code${code}_v_per_us [expr {1e-6 * [dict get $phase slope]}]
        figure tran_period_spread_code${code}_pct [dict get $phase period_spread_pct]
        figure tran_dv_code${code}_mv [expr {1e3 * [dict get $phase dv]}]
        figure model_dv_code${code}_mv [expr {1e3 * [dict get $parameters dv_$code]}]
    }
    figure fit_capacitance_pf [expr {1e12 * [dict get $parameters fit_capacitance]}]
    figure fit_capacitance_spread_pct [dict get $parameters fit_capacitance_spread_pct]
    figure fit_quad_residual_pct [dict get $parameters fit_quad_residual_pct]
    figure fit_wu_mhz [expr {[dict get $parameters wu] / (2 * acos(-1)) * 1e-6}]
    figure fit_vos_mv [expr {1e3 * [dict get $parameters vos]}]
    figure fit_theta_per_v [dict get $parameters theta]
    figure fit_kp_per_c_per_vus [expr {1e-6 * [dict get $parameters kp_per_c]}]
    figure fit_vth_high_v [dict get $parameters vth_high]
    figure fit_vth_low_v [dict get $parameters vth_low]
    figure fit_t_start_us [expr {1e6 * [dict get $parameters t_start]}]
}

# ngspice reports problems in its log, which the run checks beside its exit
# status
proc run_transistors {folder vdd mode} {
    set deck [transistor_deck $folder $vdd $mode]
    file delete -force [file join $folder choice.raw] [file join $folder trips.txt] [file join $folder driven.txt]
    if {[catch {model::run_ngspice $deck [file join $folder transistor.log]} text]} {
        # a clipped trip search leaves the driven ramps without trip points
        set trips [file join $folder trips.txt]
        if {[file exists $trips] && [catch {model::trip_offsets [measure::read_table $trips] $vdd $::trip_window} clipped]} {
            error $clipped
        }
        error $text
    }
    if {[regexp {(?i)(timestep too small|singular matrix|no data read)} $text problem]} {
        error "the transistor run failed ($problem, log [file join $folder transistor.log])"
    }
    if {![regexp -line {^capacitance = (\S+)} $text -> capacitance]} {
        error "the transistor run printed no capacitance (log [file join $folder transistor.log])"
    }
    return $capacitance
}

# Block benches of the comparator, output buffer and ota at this corner,
# each run as its own deck on the same netlists; their printed figures
proc block_figures {folder vdd} {
    set figures [dict create]
    foreach cell {comp outbuf ota_fd} {
        set body [split [read_file [file join $model::root benches cells $cell.sp]] \n]
        set lines [list [lindex $body 0] \
            ".include [environment SIGNOFF_HEADER]" \
            ".include [environment SIGNOFF_NETLIST]" \
            ".include [load_cell $folder]" {*}[lrange $body 1 end]]
        set deck [file join $folder block_$cell.sp]
        write_file $deck [join $lines \n]
        set text [model::run_ngspice $deck [file join $folder block_$cell.log]]
        foreach {-> name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)\s*$} $text] {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# model error against the transistors at each code of a stretch list (%)
proc errors {folder osdi parameters phases vdd tag} {
    global model_stop
    set codes [lsort -integer [dict keys $phases]]
    set model [model::frequencies $folder $osdi $parameters $codes $model_stop $tag $vdd]
    set result {}
    foreach code $codes {
        dict set result $code [expr {100 * ([dict get $model $code] / [dict get $phases $code freq_mhz] - 1)}]
    }
    return [list $model $result]
}

# sweep: the model over every code, from block figures alone
proc bench_sweep {folder vdd} {
    set capacitance [run_transistors $folder $vdd dc]
    if {[catch {model::fit_blocks [model::dc_figures $folder] $capacitance [block_figures $folder $vdd]} parameters]} {
        fail "$parameters (logs [file join $folder block_*.log])"
    }
    set osdi [model::compile $folder]
    figure fit_capacitance_pf [expr {1e12 * $capacitance}]
    figure fit_quad_residual_pct [dict get $parameters fit_quad_residual_pct]
    figure fit_wu_mhz [expr {[dict get $parameters wu] / (2 * acos(-1)) * 1e-6}]
    figure fit_tau_comparator_ns [expr {1e9 * [dict get $parameters tau_comparator]}]
    figure fit_v_overdrive_mv [expr {1e3 * [dict get $parameters v_overdrive]}]
    figure fit_v_offset_mv [expr {1e3 * [dict get $parameters v_offset]}]
    if {[dict exists $parameters fit_comparator_residual_pct]} {
        figure fit_comparator_residual_pct [dict get $parameters fit_comparator_residual_pct]
    }
    set all {}
    for {set code 0} {$code < 64} {incr code} {
        lappend all $code
    }
    set frequencies [model::frequencies $folder $osdi $parameters $all 2.5e-6 sweep $vdd]
    set csv "code,freq_model_mhz\n"
    foreach code $all {
        append csv "$code,[format %.6f [dict get $frequencies $code]]\n"
    }
    lassign [model::steps [lmap code $all {dict get $frequencies $code}]] step_max step_min
    write_file [file join $folder sweep.csv] $csv
    figure freq_code0_mhz [dict get $frequencies 0]
    figure freq_code63_mhz [dict get $frequencies 63]
    figure step_max_pct $step_max
    figure step_min_pct $step_min
}

# agree: the model fitted at codes 63 and 0 against the transistors at codes
# 16, 32 and 48 of the same run, each a prediction
proc bench_agree {folder vdd} {
    global agree_schedule
    run_transistors $folder $vdd agree
    lassign [fit_model $folder $vdd tran.txt] parameters phases osdi table offsets
    lassign [errors $folder $osdi $parameters $phases $vdd fitted_codes] model error
    foreach code {0 63} {
        figure freq_model_code${code}_mhz [dict get $model $code]
        figure err_fitted_code${code}_pct [dict get $error $code]
    }
    set predicted [stretches $table $agree_schedule $vdd $offsets]
    lassign [errors $folder $osdi $parameters $predicted $vdd predicted_codes] model error
    foreach code {16 32 48} name {err_code16_pct err_mid_pct err_code48_pct} {
        figure freq_tran_code${code}_mhz [dict get $predicted $code freq_mhz]
        figure freq_model_code${code}_mhz [dict get $model $code]
        figure $name [dict get $error $code]
    }
    model::check_delays [dict get $parameters fit_delay_checks]
}

# trim: model search inside the paused transistor run, then the transistors
# at the chosen code
proc bench_trim {folder vdd} {
    global chosen_window
    if {[catch {exec tclsh [file join $model::root tcl build_cosim.tcl] [file join $folder cosim] 2>@1} message]} {
        fail "the d_cosim build failed: $message"
    }
    # a failed search leaves ngspice to resume at no code, so its own
    # message comes first
    set status [catch {run_transistors $folder $vdd trim} message]
    set choice [read_file [file join $folder choose.log]]
    if {[regexp -line {^error: (.*)$} $choice -> reason]} {
        puts -nonewline [join [regexp -all -line -inline {^\w+ = \S+$} $choice] \n]\n
        fail "the model search failed: $reason"
    }
    if {$status} {
        fail $message
    }
    if {![regexp -line {^code = (\d+)$} $choice -> code]} {
        fail "the model search wrote no code (log [file join $folder choose.log]):\n$choice"
    }
    puts -nonewline $choice
    set table [measure::read_table [file join $folder tran.txt] -resumed]
    set comparator [comparator_figures $folder $vdd]
    set phase [model::phase_figures $table {*}$chosen_window $vdd \
        [list [dict get $comparator offset_high] [dict get $comparator offset_low]]]
    if {![dict exists $phase duty_pct]} {
        fail "no whole CLKOUT period at the chosen code"
    }

    # the transistors resumed at the code that the search chose
    set levels [model::slice [measure::scale $table] [measure::column $table v(code_level)] {*}$chosen_window]
    if {[catch {model::check_resumed_code $levels $code} message]} {
        fail $message
    }

    set model [model_frequency $choice]
    figure freq_tran_mhz [dict get $phase freq_mhz]
    figure duty_pct [dict get $phase duty_pct]
    figure err_chosen_pct [expr {100 * ($model / [dict get $phase freq_mhz] - 1)}]
    figure tran_period_spread_chosen_pct [dict get $phase period_spread_pct]
    figure tran_settle_spread_chosen_pct [dict get $phase settle_spread_pct]
    if {[catch {model::check_settled $phase} message]} {
        fail $message
    }

    # the same draw in the fit and in the transistor run
    set card [read_file [file join $folder model_card.spice]]
    if {![regexp -line "^\\+ dv_$code=(\\S+)$" $card -> fitted]} {
        fail "the model card holds no entry for code $code"
    }
    set fitted_mv [expr {1e3 * $fitted}]
    set running_mv [expr {1e3 * [dict get $phase dv]}]
    figure dv_chosen_fit_mv $fitted_mv
    figure dv_chosen_tran_mv $running_mv
    if {[catch {model::check_draw $fitted_mv $running_mv} message]} {
        fail $message
    }

    # the comparator's check of the fit, judged once every figure is out
    set checks [dict create]
    foreach code {0 63} {
        foreach {key name} [list comparator_tran tran_reversal_code${code}_ns comparator_model model_reversal_code${code}_ns \
                comparator_share_pct comparator_check_code${code}_pct] {
            if {![regexp -line "^$name = (\\S+)$" $choice -> value]} {
                fail "the model search printed no $name"
            }
            dict set checks $code $key [expr {$key eq "comparator_share_pct" ? $value : 1e-9 * $value}]
        }
    }
    if {[catch {model::check_delays $checks} message]} {
        fail $message
    }
}

proc model_frequency {text} {
    if {![regexp -line {^freq_model_mhz = (\S+)$} $text -> value]} {
        fail "the model search printed no frequency"
    }
    return $value
}

# Called by the paused transistor run: fit, search with telrix_trim in d_cosim
# on the fitted model, and leave the code in choice.raw for the run to load.
proc choose {folder vdd} {
    lassign [fit_model $folder $vdd fit.txt] parameters phases osdi table
    set library [file join $folder cosim telrix_trim_cosim.so]
    if {![file exists $library]} {
        fail "no d_cosim library $library"
    }
    set half [expr {$vdd / 2}]
    set lines [list "telrix trim search with the fitted model" \
        ".control" "pre_osdi $osdi" ".endc" \
        [model::fixture $vdd] \
        "ven en 0 pwl(0 0 1u 0 1.0002u $vdd)" \
        "vreset rst_n 0 pwl(0 0 1u 0 1.0002u $vdd)" \
        "vclock clk_ref 0 pulse(0 $vdd 0.5u 2n 2n 498n 1u)" \
        [read_file [file join $folder model_card.spice]] \
        "ndut vdd 0 vrefp vrefn ibias en code5 code4 code3 code2 code1 code0 clkout fitted" \
        "cload clkout 0 50f" \
        "aconvert \[en clkout rst_n clk_ref\] \[en_d osc_d rst_n_d clk_ref_d\] threshold" \
        ".model threshold adc_bridge in_low=$half in_high=$half" \
        "atrim \[en_d osc_d rst_n_d clk_ref_d\] \[done_d code5_d code4_d code3_d code2_d code1_d code0_d\] trim" \
        ".model trim d_cosim simulation=\"$library\"" \
        "adrive \[done_d code5_d code4_d code3_d code2_d code1_d code0_d\] \[done code5 code4 code3 code2 code1 code0\] levels" \
        ".model levels dac_bridge out_low=0 out_high=$vdd t_rise=1n t_fall=1n" \
        ".control" \
        "set num_threads=1" \
        "save done code5 code4 code3 code2 code1 code0 clkout" \
        "* at the default tolerance the model's period read up to 0.5% short" \
        "option reltol=1e-5" \
        "tran 2n 121u 0 1n" \
        "meas tran t_done when v(done)=$half rise=1" \
        "meas tran first when v(clkout)=$half rise=1 from=116u" \
        "meas tran last when v(clkout)=$half rise=6 from=116u" \
        "let code = 0" \
        "let weight = 32" \
        "let bit = 5" \
        "while bit >= 0" \
        "  let level = v(code\$&bit)\[length(time) - 1\]" \
        "  let code = code + weight * (level gt $half)" \
        "  let weight = weight / 2" \
        "  let bit = bit - 1" \
        "end" \
        "print code" \
        ".endc" ".end"]
    set deck [file join $folder search.sp]
    write_file $deck "[join $lines \n]\n"
    set text [model::run_ngspice $deck [file join $folder search.log]]
    foreach name {t_done first last} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value($name)]} {
            fail "the model search gave no $name (log [file join $folder search.log])"
        }
    }
    if {![regexp -line {^code = (\S+)} $text -> code]} {
        fail "the model search gave no code"
    }
    set code [expr {int(round($code))}]
    figure t_cal_us [expr {1e6 * ($value(t_done) - 1.0002e-6)}]
    figure freq_model_mhz [expr {5e-6 / ($value(last) - $value(first))}]
    figure code $code

    write_file [file join $folder choice.raw] [join [list \
        "Title: chosen code" "Date: none" "Plotname: choice" "Flags: real" \
        "No. Variables: 1" "No. Points: 1" "Variables:" "\t0\tcode\tvoltage" \
        "Values:" " 0\t$code"] \n]\n
}

proc main {argv} {
    set bench [lindex $argv 0]
    switch -- $bench {
        choose {
            # ngspice's shell command takes no redirection, so the search
            # writes its own log for the bench to read
            lassign [lrange $argv 1 end] folder vdd
            set ::output [open [file join $folder choose.log] w]
            if {[catch {choose $folder $vdd} message]} {
                puts $::output "error: $message"
                close $::output
                fail $message
            }
            close $::output
        }
        sweep - agree - trim {
            set folder [environment SIGNOFF_DIR]
            set vdd [environment SIGNOFF_VDD]
            if {[catch {bench_$bench $folder $vdd} message]} {
                fail $message
            }
        }
        default {
            fail "usage: model_bench.tcl sweep|agree|trim"
        }
    }
}

main $argv
