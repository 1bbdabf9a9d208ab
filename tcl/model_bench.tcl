#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] model.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

# Stretches of the transistor run, each long enough for three periods at the
# slowest corner (3.5 MHz at code 0, ss_hot). The string settles with about
# 150 ns after a code step, so each stretch starts 0.8 us after its step (0.7
# us on the way down to code 0). The first starts at 2 us, when VC1 - VC2 at
# ss_hot has come back within 0.3% from its overshoot at enable.
set schedule {
    63 {2.0e-6 2.5e-6}
    32 {3.3e-6 4.0e-6}
    0  {4.7e-6 5.7e-6}
}
set code_steps {2.5e-6 32 4.0e-6 0}
set fit_end 5.7e-6
set chosen_window {6.5e-6 7.2e-6}
set enable_time 100e-9

# the model's start at the three codes, run long enough for five periods
# after 0.5 us at 3 MHz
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

# The transistor run: a dc sweep of the code with EN held high gives the
# string's table, then one transient visits codes 63, 32 and 0 and, for the
# trim bench, pauses while the model search picks the code it ends at.
# Tie the decision and the integrator outputs down for the sweep only. Left
# free, the loop has no static state that Newton finds, and the sweep fell
# back to a transient operating point that ran for minutes.
proc transistor_deck {folder vdd with_trim} {
    global code_steps fit_end chosen_window
    set probes [join $model::probes]
    set lines [list "telrix whole oscillator for the model fit" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [load_cell $folder]" \
        ".include [file join $model::root spice integ.spice]" \
        ".include [file join $model::root spice telrix_osc.spice]" \
        ".include [file join $model::root benches fixture.spice]" \
        ".param code=63 en_initial=0 t_disable=1" \
        "rhold_decision xdut.decision 0 1e15" \
        "vhold_out hold_out 0 0.35" \
        "rhold_outp xdut.outp hold_out 1e15" \
        "rhold_outn xdut.outn hold_out 1e15" \
        ".control" \
        "set num_threads=1" \
        "save $probes" \
        "alter venable_hold dc = $vdd" \
        "alter rhold_decision = 1" \
        "alter rhold_outp = 1" \
        "alter rhold_outn = 1"]
    lappend lines \
        "dc vcode 0 63 1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata [file join $folder dac.txt] v(xdut.vc1) v(xdut.vc2)" \
        "alter venable_hold dc = 0" \
        "alter rhold_decision = 1e15" \
        "alter rhold_outp = 1e15" \
        "alter rhold_outn = 1e15"
    # ngspice warns that these pauses lie before the dc sweep's last value
    # and drops their breakpoints, but keeps the pauses, which then fall on
    # the first time point past each one.
    set stops [dict keys $code_steps]
    if {$with_trim} {
        lappend stops $fit_end
        set stop_time [lindex $chosen_window 1]
    } else {
        set stop_time $fit_end
    }
    foreach t $stops {
        lappend lines "stop when time = $t"
    }
    lappend lines "tran 1n $stop_time 0 5n"
    foreach {t code} $code_steps {
        lappend lines "alter vcode dc = $code" "resume"
    }
    lappend lines "wrdata [file join $folder fit.txt] $probes"
    if {$with_trim} {
        lappend lines \
            "shell tclsh [file join $model::root tcl model_bench.tcl] choose $folder $vdd" \
            "load [file join $folder choice.raw]" \
            "let chosen = mean(code)" \
            "echo chosen code \$&chosen" \
            "alter vcode dc = \$&chosen" \
            "setplot tran1" \
            "resume" \
            "wrdata [file join $folder tran.txt] $probes"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder transistor.sp]
    write_file $deck "[join $lines \n]\n"
    return $deck
}

proc read_code_table {folder} {
    set table [measure::read_table [file join $folder dac.txt]]
    set vc1 [measure::column $table v(xdut.vc1)]
    set vc2 [measure::column $table v(xdut.vc2)]
    if {[llength $vc1] != 64} {
        fail "the dc sweep of the code gave [llength $vc1] points, 64 are needed"
    }
    return [lmap a $vc1 b $vc2 {expr {$a - $b}}]
}

proc fit_phases {folder vdd} {
    global schedule
    set table [measure::read_table [file join $folder fit.txt] -resumed]
    set phases [dict create]
    foreach {code window} $schedule {
        dict set phases $code [model::phase_figures $table {*}$window $vdd]
    }
    return [list $table $phases]
}

# The running oscillator holds VC1 - VC2 about 3 mV above its dc value. Add
# the difference seen at codes 0, 32 and 63, interpolated in code, to the dc
# table, which keeps the string's own steps.
proc running_table {table phases} {
    foreach code {0 32 63} {
        set lift($code) [expr {[dict get $phases $code dv] - [lindex $table $code]}]
    }
    set running {}
    set code 0
    foreach dv $table {
        if {$code <= 32} {
            set lift_here [expr {$lift(0) + ($lift(32) - $lift(0)) * $code / 32.0}]
        } else {
            set lift_here [expr {$lift(32) + ($lift(63) - $lift(32)) * ($code - 32) / 31.0}]
        }
        lappend running [expr {$dv + $lift_here}]
        incr code
    }
    return $running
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

# fit from the transistor run's files, written as a model card and a list of
# figures
proc fit_model {folder vdd} {
    global model_stop
    lassign [fit_phases $folder $vdd] table phases
    set codes [running_table [read_code_table $folder] $phases]
    set period [expr {1e-6 / [dict get $phases 63 freq_mhz]}]
    set parameters [model::fit $phases $codes [start_time $table $vdd $period]]
    set osdi [model::compile $folder]
    set measured [dict map {code figures} $phases {dict get $figures freq_mhz}]
    set parameters [model::fit_comparator $folder $osdi $parameters $measured $model_stop $vdd]
    write_file [file join $folder model_card.spice] "[model::card fitted $parameters]\n"
    return [list $parameters $phases $codes $osdi]
}

set output stdout

proc figure {name value} {
    puts $::output [format "%s = %.6g" $name $value]
}

proc print_fit {parameters phases codes} {
    foreach code {0 32 63} {
        set phase [dict get $phases $code]
        figure tran_freq_code${code}_mhz [dict get $phase freq_mhz]
        figure tran_slope_code${code}_v_per_us [expr {1e-6 * [dict get $phase slope]}]
        figure tran_period_spread_code${code}_pct [dict get $phase period_spread_pct]
        figure tran_dv_code${code}_mv [expr {1e3 * [dict get $phase dv]}]
        figure model_dv_code${code}_mv [expr {1e3 * [lindex $codes $code]}]
    }
    figure fit_wu_mhz [expr {[dict get $parameters wu] / (2 * acos(-1)) * 1e-6}]
    figure fit_vos_mv [expr {1e3 * [dict get $parameters vos]}]
    figure fit_vos_ground_mv [expr {1e3 * [dict get $parameters fit_vos_ground]}]
    figure fit_theta_per_v [dict get $parameters theta]
    figure fit_kp_per_c_per_vus [expr {1e-6 * [dict get $parameters kp_per_c]}]
    figure fit_vth_high_v [dict get $parameters vth_high]
    figure fit_vth_low_v [dict get $parameters vth_low]
    figure fit_tau_comparator_ns [expr {1e9 * [dict get $parameters tau_comparator]}]
    figure fit_v_overdrive_mv [expr {1e3 * [dict get $parameters v_overdrive]}]
    figure fit_t_start_us [expr {1e6 * [dict get $parameters t_start]}]
    foreach code {0 32 63} {
        figure fit_freq_error_code${code}_pct [dict get $parameters fit_error_freq_code${code}_pct]
    }
}

proc run_transistors {folder vdd with_trim} {
    set deck [transistor_deck $folder $vdd $with_trim]
    file delete -force [file join $folder choice.raw]
    set text [model::run_ngspice $deck [file join $folder transistor.log]]
    if {[regexp {(?i)(timestep too small|singular matrix|no data read)} $text problem]} {
        fail "the transistor run failed ($problem, log [file join $folder transistor.log])"
    }
    return $text
}

# sweep: the model over every code
proc bench_sweep {folder vdd} {
    run_transistors $folder $vdd 0
    lassign [fit_model $folder $vdd] parameters phases codes osdi
    print_fit $parameters $phases $codes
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

# agree: the model against the transistors at code 32
proc bench_agree {folder vdd} {
    run_transistors $folder $vdd 0
    lassign [fit_model $folder $vdd] parameters phases codes osdi
    print_fit $parameters $phases $codes
    set model [dict get [model::frequencies $folder $osdi $parameters {32} 2.5e-6 agree $vdd] 32]
    set transistors [dict get $phases 32 freq_mhz]
    figure freq_model_mhz $model
    figure freq_tran_mhz $transistors
    figure err_mid_pct [expr {100 * ($model / $transistors - 1)}]
}

# trim: model search inside the paused transistor run, then the transistors
# at the chosen code
proc bench_trim {folder vdd} {
    global chosen_window
    if {[catch {exec tclsh [file join $model::root tcl build_cosim.tcl] [file join $folder cosim] 2>@1} message]} {
        fail "the d_cosim build failed: $message"
    }
    run_transistors $folder $vdd 1
    set choice [read_file [file join $folder choose.log]]
    if {![regexp -line {^code = (\d+)$} $choice -> code]} {
        fail "the model search wrote no code (log [file join $folder choose.log]):\n$choice"
    }
    puts -nonewline $choice
    set table [measure::read_table [file join $folder tran.txt] -resumed]
    set phase [model::phase_figures $table {*}$chosen_window $vdd]
    if {![dict exists $phase duty_pct]} {
        fail "no whole CLKOUT period at the chosen code"
    }
    set model [model_frequency $choice]
    figure freq_tran_mhz [dict get $phase freq_mhz]
    figure duty_pct [dict get $phase duty_pct]
    figure err_chosen_pct [expr {100 * ($model / [dict get $phase freq_mhz] - 1)}]
    figure tran_period_spread_chosen_pct [dict get $phase period_spread_pct]

    # the same draw in the fit and in the transistor run
    set codes [running_table [read_code_table $folder] [lindex [fit_phases $folder $vdd] 1]]
    figure dv_chosen_fit_mv [expr {1e3 * [lindex $codes $code]}]
    figure dv_chosen_tran_mv [expr {1e3 * [dict get $phase dv]}]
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
    lassign [fit_model $folder $vdd] parameters phases codes osdi
    print_fit $parameters $phases $codes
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
        "tran 2n 121u" \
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
