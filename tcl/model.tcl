package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # kit-like threshold and body-effect figures of nfet_01v8_lvt, held while
    # the fit moves the mobility, offset and scale
    variable gamma 0.45
    variable psi0 0.8
    variable vt0 0.45

    # nodes of the transistor oscillator that the fit reads
    variable probes {
        v(xdut.q) v(clkout) v(xdut.outp) v(xdut.outn) v(xdut.in1) v(xdut.in2)
        v(xdut.xint.vg1) v(xdut.xint.vg2) v(xdut.vth) v(xdut.vth_h) v(xdut.vth_l)
        v(xdut.vc1) v(xdut.vc2) i(vdd)
    }
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# least-squares line through points; returns slope and intercept
proc model::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "line fit needs two or more points, has $n"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "line fit over points that share one abscissa"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# largest and smallest step between adjacent codes (%), frequencies by code
proc model::steps {frequencies} {
    if {[llength $frequencies] < 2} {
        error "steps need two or more codes, have [llength $frequencies]"
    }
    set steps {}
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        if {$low <= 0} {
            error "a frequency of $low MHz"
        }
        lappend steps [expr {100 * ($high / $low - 1)}]
    }
    return [list [tcl::mathfunc::max {*}$steps] [tcl::mathfunc::min {*}$steps]]
}

proc model::interpolate {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time [format %.4g $t] s lies outside the table"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc model::slice {times values from to} {
    set out {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend out $t $v
        }
    }
    return $out
}

# Figures of one settled stretch of the running oscillator, from to to (s).
# The ramp figures come from the middle half of each half period, clear of
# the switch and chopper transients at the reversals.
proc model::phase_figures {table from to vdd} {
    set times [measure::scale $table]
    foreach {key name} {
        q v(xdut.q) clock v(clkout) outp v(xdut.outp) outn v(xdut.outn)
        in1 v(xdut.in1) in2 v(xdut.in2) vg1 v(xdut.xint.vg1) vg2 v(xdut.xint.vg2)
        vth v(xdut.vth) vth_h v(xdut.vth_h) vth_l v(xdut.vth_l) vc1 v(xdut.vc1) vc2 v(xdut.vc2) idd i(vdd)
    } {
        set column($key) [measure::column $table $name]
    }

    set edges [lsort -real [concat \
        [measure::crossings $times $column(q) [expr {$vdd / 2}] rise] \
        [measure::crossings $times $column(q) [expr {$vdd / 2}] fall]]]
    set edges [lmap t $edges {expr {$t > $from && $t < $to ? $t : [continue]}}]
    if {[llength $edges] < 7} {
        error "from [format %.3g $from] s to [format %.3g $to] s: [llength $edges] edges of Q, at least 7 (three periods) are needed"
    }

    # quantities per time point
    set vo {}
    set vx {}
    set vin {}
    set cm_in {}
    set cm_ground {}
    set cm_out {}
    foreach p $column(outp) n $column(outn) a $column(in1) b $column(in2) c $column(vg1) d $column(vg2) {
        lappend vo [expr {$p - $n}]
        lappend vx [expr {$c - $d}]
        lappend vin [expr {$a - $b}]
        lappend cm_in [expr {($a + $b) / 2}]
        lappend cm_ground [expr {($c + $d) / 2}]
        lappend cm_out [expr {($p + $n) / 2}]
    }

    set rising {}
    set falling {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set length [expr {$stop - $start}]
        set a [expr {$start + 0.25 * $length}]
        set b [expr {$start + 0.75 * $length}]
        set ts {}
        set vs {}
        foreach {t v} [slice $times $vo $a $b] {
            lappend ts $t
            lappend vs $v
        }
        if {[llength $ts] < 4} {
            error "a half period near [format %.4g $start] s holds [llength $ts] points, at least 4 are needed"
        }
        set slope [lindex [line_fit $ts $vs] 0]
        set half [dict create slope $slope \
            vx [mean [dict values [slice $times $vx $a $b]]] \
            vin [mean [dict values [slice $times $vin $a $b]]] \
            cm_in [mean [dict values [slice $times $cm_in $a $b]]] \
            cm_ground [mean [dict values [slice $times $cm_ground $a $b]]] \
            cm_out [mean [dict values [slice $times $cm_out $a $b]]]]
        if {$slope > 0} {
            lappend rising $half
        } else {
            lappend falling $half
        }
    }
    if {[llength $rising] < 3 || [llength $falling] < 3} {
        error "from [format %.3g $from] s to [format %.3g $to] s: [llength $rising] rising and [llength $falling] falling ramps, three of each are needed"
    }

    set first [lindex $edges 0]
    set periods {}
    for {set i 2} {$i < [llength $edges]} {incr i 2} {
        lappend periods [expr {[lindex $edges $i] - [lindex $edges $i-2]}]
    }
    set period [mean $periods]

    foreach key {slope vx vin cm_in cm_ground cm_out} {
        set up($key) [mean [lmap h $rising {dict get $h $key}]]
        set down($key) [mean [lmap h $falling {dict get $h $key}]]
    }
    set last [lindex $edges end]
    set window [list $first $last]

    # Take the thresholds where outp meets the comparator's own input. That
    # node rings beyond the divider taps after each reversal and is still
    # settling when the ramp arrives.
    set overdrive [lmap p $column(outp) v $column(vth) {expr {$p - $v}}]
    foreach edge {rise fall} key {vth_high vth_low} {
        set levels {}
        foreach t [measure::crossings $times $overdrive 0 $edge] {
            if {$t > $first && $t < $last} {
                lappend levels [interpolate $times $column(vth) $t]
            }
        }
        if {[llength $levels] < 2} {
            error "from [format %.3g $from] s to [format %.3g $to] s: outp meets the threshold on its ${edge} [llength $levels] times"
        }
        set threshold($key) [mean $levels]
    }

    set figures [dict create \
        from $from to $to periods [llength $periods] \
        freq_mhz [expr {1e-6 / $period}] \
        period_spread_pct [expr {100 * ([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $period}] \
        slope [expr {($up(slope) - $down(slope)) / 2}] \
        vx [expr {($up(vx) - $down(vx)) / 2}] \
        vin [expr {($up(vin) - $down(vin)) / 2}] \
        vcm_in [expr {($up(cm_in) + $down(cm_in)) / 2}] \
        vcm_ground [expr {($up(cm_ground) + $down(cm_ground)) / 2}] \
        vcm_out [expr {($up(cm_out) + $down(cm_out)) / 2}] \
        vth_high $threshold(vth_high) vth_low $threshold(vth_low)]
    foreach key {vth_h vth_l vc1} {
        dict set figures $key [mean [dict values [slice $times $column($key) {*}$window]]]
    }
    set differences [lmap a $column(vc1) b $column(vc2) {expr {$a - $b}}]
    dict set figures dv [mean [dict values [slice $times $differences {*}$window]]]
    dict set figures idd [expr {-[mean [dict values [slice $times $column(idd) {*}$window]]]}]

    # duty cycle of clkout over whole periods
    set rises [measure::crossings $times $column(clock) [expr {$vdd / 2}] rise]
    set falls [measure::crossings $times $column(clock) [expr {$vdd / 2}] fall]
    set rises [lmap t $rises {expr {$t > $from && $t < $to ? $t : [continue]}}]
    set highs {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        foreach fall $falls {
            if {$fall > $start && $fall < $stop} {
                lappend highs [expr {($fall - $start) / ($stop - $start)}]
                break
            }
        }
    }
    if {[llength $highs] >= 2} {
        dict set figures duty_pct [expr {100 * [mean $highs]}]
    }
    return $figures
}

# slope factor, pinch-off voltages and the two conductances per unit
# capacitance, as in model/telrix_osc.va
proc model::conductances {parameters vc1 vc2 vcm_in vcm_ground} {
    variable gamma
    variable psi0
    dict with parameters {}
    set n1 1.3
    set n2 1.3
    for {set i 0} {$i < 4} {incr i} {
        set vp1 [expr {($vc1 - $vt0) / $n1}]
        set vp2 [expr {($vc2 - $vt0) / $n2}]
        set n1 [expr {1 + $gamma / (2 * sqrt(max($vp1 + $psi0, 0.05)))}]
        set n2 [expr {1 + $gamma / (2 * sqrt(max($vp2 + $psi0, 0.05)))}]
    }
    set vp1 [expr {($vc1 - $vt0) / $n1}]
    set vp2 [expr {($vc2 - $vt0) / $n2}]
    set a [expr {$n1 * $kp_per_c / (1 + $theta * $vp1)}]
    set b [expr {$n2 * $kp_per_c / (1 + $theta * $vp2)}]
    set g [expr {$a * $vp1 - $b * $vp2 + ($b - $a) * $vcm_in}]
    set gn [expr {$a * $vp1 + $b * $vp2 - ($a + $b) * $vcm_ground}]
    return [list $g $gn]
}

# ramp slope that the model gives at one stretch's levels
proc model::slope_of {parameters phase} {
    dict with phase {}
    lassign [conductances $parameters [dict get $parameters vc1] [expr {[dict get $parameters vc1] - $dv}] $vcm_in $vcm_ground] g gn
    set a0 [dict get $parameters a0]
    set wu [dict get $parameters wu]
    set vos [dict get $parameters vos]
    return [expr {($g * $vin + $gn * $vos) / (1 + 1.0 / $a0 + $gn / $wu)}]
}

# kp_per_c that meets the measured slope of one stretch, the others held
proc model::match_scale {parameters phase} {
    for {set i 0} {$i < 60} {incr i} {
        set ratio [expr {[dict get $phase slope] / [slope_of $parameters $phase]}]
        dict set parameters kp_per_c [expr {[dict get $parameters kp_per_c] * $ratio}]
        if {abs($ratio - 1) < 1e-10} {
            return $parameters
        }
    }
    error "the quad's scale does not settle at code 32"
}

proc model::quad_residual {parameters low middle high} {
    set parameters [match_scale $parameters $middle]
    list [expr {[slope_of $parameters $low] / [dict get $low slope] - 1}] \
         [expr {[slope_of $parameters $high] / [dict get $high slope] - 1}] \
         $parameters
}

# Damped Gauss-Newton on theta and the chopped offset, with kp_per_c matched
# at code 32 on every trial, to bring the model's ramp slope to the measured
# one at codes 0 and 63. The offset acts through g_n, which is large against
# g at low codes, so it sets the curvature that mobility alone cannot.
proc model::fit_quad {parameters phases} {
    lassign $phases low middle high
    set names {theta vos}
    set steps {1e-4 1e-6}
    lassign [quad_residual $parameters $low $middle $high] r0 r1 parameters
    set cost [expr {$r0 ** 2 + $r1 ** 2}]
    set damping 1e-3
    for {set iteration 0} {$iteration < 60 && $cost > 1e-14} {incr iteration} {
        set columns {}
        foreach name $names step $steps {
            set trial $parameters
            dict set trial $name [expr {[dict get $parameters $name] + $step}]
            lassign [quad_residual $trial $low $middle $high] t0 t1
            lappend columns [list [expr {($t0 - $r0) / $step}] [expr {($t1 - $r1) / $step}]]
        }
        lassign $columns ct cv
        lassign $ct j00 j10
        lassign $cv j01 j11
        set a00 [expr {$j00 * $j00 + $j10 * $j10}]
        set a11 [expr {$j01 * $j01 + $j11 * $j11}]
        set a01 [expr {$j00 * $j01 + $j10 * $j11}]
        set b0 [expr {-($j00 * $r0 + $j10 * $r1)}]
        set b1 [expr {-($j01 * $r0 + $j11 * $r1)}]
        set improved 0
        while {$damping < 1e8} {
            set d00 [expr {$a00 * (1 + $damping)}]
            set d11 [expr {$a11 * (1 + $damping)}]
            set det [expr {$d00 * $d11 - $a01 * $a01}]
            set trial $parameters
            dict set trial theta [expr {min(3.0, max(0.0, [dict get $parameters theta] + ($b0 * $d11 - $b1 * $a01) / $det))}]
            dict set trial vos [expr {min(5e-3, max(-5e-3, [dict get $parameters vos] + ($b1 * $d00 - $b0 * $a01) / $det))}]
            lassign [quad_residual $trial $low $middle $high] t0 t1 trial
            set trial_cost [expr {$t0 ** 2 + $t1 ** 2}]
            if {$trial_cost < $cost} {
                set parameters $trial
                set r0 $t0
                set r1 $t1
                set improved [expr {$cost - $trial_cost > 1e-6 * $cost}]
                set cost $trial_cost
                set damping [expr {$damping / 10}]
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved} {
            break
        }
    }
    dict set parameters fit_error_code0_pct [expr {100 * $r0}]
    dict set parameters fit_error_code63_pct [expr {100 * $r1}]
    return $parameters
}

# Parameters from the three stretches (codes 0, 32 and 63, keyed by code) and
# the code table. The ota's unity-gain frequency and chopped offset come from
# the virtual grounds, whose error is slope / wu - vos during each ramp. Its
# gain is held at 2000 (66 dB, against 66.5 to 68.1 dB on the ota_fd bench at
# the four corners): along one ramp the error moves by 50 uV for it, which the
# ramp's own curvature hides, and it moves the frequency by less than 0.05%.
proc model::fit {phases table start_time} {
    set codes [lsort -integer [dict keys $phases]]
    set slopes [lmap code $codes {dict get $phases $code slope}]
    set errors [lmap code $codes {dict get $phases $code vx}]
    lassign [line_fit $slopes $errors] inverse_wu intercept
    if {$inverse_wu <= 0} {
        error "the virtual-ground error does not grow with the ramp slope ([join [lmap s $slopes e $errors {format {%.3g V/s %.3g V} $s $e}] {, }])"
    }
    set middle [dict get $phases 32]
    set parameters [dict create \
        vc1 [mean [lmap code $codes {dict get $phases $code vc1}]] \
        wu [expr {1.0 / $inverse_wu}] vos [expr {-$intercept}] a0 2000.0 \
        kp_per_c 6.5e7 theta 0.2 vt0 [set model::vt0] \
        vin [dict get $middle vin] \
        vth_high [dict get $middle vth_high] vth_low [dict get $middle vth_low] \
        vcm_out [dict get $middle vcm_out] vcm_in [dict get $middle vcm_in] \
        vcm_ground [dict get $middle vcm_ground] \
        t_start $start_time idd [dict get $middle idd] \
        tau_comparator 3e-9 v_overdrive 1e-3]
    set parameters [fit_quad $parameters [lmap code $codes {dict get $phases $code}]]
    dict set parameters fit_vos_ground [expr {-$intercept}]
    if {[llength $table] != 64} {
        error "the code table holds [llength $table] entries, 64 are needed"
    }
    set code 0
    foreach dv $table {
        dict set parameters dv_$code $dv
        incr code
    }
    return $parameters
}

# figures of the fit itself (fit_*) are no parameters of the model
proc model::card {name parameters} {
    set line ".model $name telrix_osc"
    foreach key [lsort -dictionary [dict keys $parameters]] {
        if {[string match fit_* $key]} {
            continue
        }
        append line "\n+ $key=[format %.8g [dict get $parameters $key]]"
    }
    return $line
}

proc model::compile {folder} {
    variable root
    set osdi [file join $folder telrix_osc.osdi]
    if {[catch {exec openvaf [file join $root model telrix_osc.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

# code sources and model instances that share one supply, references and enable
proc model::fixture {vdd} {
    return [string map [list @VDD@ $vdd] {
vdd vdd 0 @VDD@
vrefp_source refp_source 0 0.55
rrefp refp_source vrefp 100
vrefn_source refn_source 0 0.15
rrefn refn_source vrefn 100
vbias_supply bias_supply 0 @VDD@
ibias bias_supply ibias 10u
}]
}

proc model::instance {suffix code vdd enable card_name} {
    set lines {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend lines "vcode${bit}_$suffix code${bit}_$suffix 0 $level"
    }
    lappend lines "ndut_$suffix vdd 0 vrefp vrefn ibias $enable code5_$suffix code4_$suffix code3_$suffix code2_$suffix code1_$suffix code0_$suffix clkout_$suffix $card_name"
    lappend lines "cload_$suffix clkout_$suffix 0 50f"
    return [join $lines \n]
}

proc model::run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        if {![file exists $log]} {
            error "ngspice did not run: $message"
        }
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice failed on $deck: $line (log $log)"
        }
    }
    return $text
}

# Free-running frequency of the model at each code: every code is its own
# instance in one transient, enabled at 10 ns with the start timer cut short,
# measured over five periods after 0.5 us. Enabled from the start, the
# operating point can land on the balanced state and the model never starts.
proc model::frequencies {folder osdi parameters codes stop tag vdd} {
    set deck [file join $folder $tag.sp]
    set log [file join $folder $tag.log]
    dict set parameters t_start 1e-7
    set chan [open $deck w]
    puts $chan "telrix model at codes [lindex $codes 0] to [lindex $codes end]"
    puts $chan ".control\npre_osdi $osdi\n.endc"
    puts $chan ".options reltol=1e-5"
    puts $chan [fixture $vdd]
    puts $chan "ven en 0 pwl(0 0 10n 0 10.2n $vdd)"
    puts $chan [card fitted $parameters]
    foreach code $codes {
        puts $chan [instance c$code $code $vdd en fitted]
    }
    puts $chan ".control\nset num_threads=1\ntran 0.2n $stop 0 1n"
    foreach code $codes {
        puts $chan "meas tran first_c$code when v(clkout_c$code)=[expr {$vdd / 2}] rise=1 from=0.5u"
        puts $chan "meas tran last_c$code when v(clkout_c$code)=[expr {$vdd / 2}] rise=6 from=0.5u"
    }
    puts $chan ".endc\n.end"
    close $chan
    set text [run_ngspice $deck $log]

    set result {}
    foreach code $codes {
        foreach key {first last} {
            if {![regexp -line "^${key}_c$code\\s+=\\s+(\\S+)" $text -> value($key)]} {
                error "model run $tag: no $key edge at code $code (log $log)"
            }
        }
        dict set result $code [expr {5e-6 / ($value(last) - $value(first))}]
    }
    return $result
}

# Damped Gauss-Newton on the logarithms of the comparator's lag and overdrive
# so that the model's period meets the transistors' at codes 0, 32 and 63.
# Each trial runs the model at the three codes in one transient. The period
# moves little and unevenly with the overdrive, so the lag is first set by
# secant steps at code 32 and the derivatives are taken over 10% steps.
proc model::fit_comparator {folder osdi parameters measured stop vdd} {
    set codes [lsort -integer [dict keys $measured]]
    set names {tau_comparator v_overdrive}
    set residual_of {{folder osdi parameters codes measured stop vdd tag} {
        set model [model::frequencies $folder $osdi $parameters $codes $stop $tag $vdd]
        lmap code $codes {expr {log([dict get $measured $code] / [dict get $model $code])}}
    }}
    # start from the lag that meets code 32 alone, by secant steps
    set middle [lsearch -exact $codes 32]
    set tau_a [dict get $parameters tau_comparator]
    set r_a [lindex [apply $residual_of $folder $osdi $parameters $codes $measured $stop $vdd comparator_fit] $middle]
    set tau_b [expr {$tau_a * 1.3}]
    for {set i 0} {$i < 8 && abs($r_a) > 1e-4} {incr i} {
        set trial $parameters
        dict set trial tau_comparator $tau_b
        set r_b [lindex [apply $residual_of $folder $osdi $trial $codes $measured $stop $vdd comparator_fit] $middle]
        if {$r_b == $r_a} {
            break
        }
        set tau_next [expr {$tau_b - $r_b * ($tau_b - $tau_a) / ($r_b - $r_a)}]
        set tau_next [expr {min(50e-9, max(0.1e-9, $tau_next))}]
        set tau_a $tau_b
        set r_a $r_b
        set tau_b $tau_next
    }
    dict set parameters tau_comparator $tau_a

    set residual [apply $residual_of $folder $osdi $parameters $codes $measured $stop $vdd comparator_fit]
    set cost [tcl::mathop::+ {*}[lmap r $residual {expr {$r ** 2}}]]
    set damping 1e-2
    for {set iteration 0} {$iteration < 12 && $cost > 1e-10} {incr iteration} {
        set jacobian {}
        foreach name $names {
            set trial $parameters
            dict set trial $name [expr {[dict get $parameters $name] * exp(0.1)}]
            set moved [apply $residual_of $folder $osdi $trial $codes $measured $stop $vdd comparator_fit]
            lappend jacobian [lmap m $moved r $residual {expr {($m - $r) / 0.1}}]
        }
        lassign $jacobian ja jb
        set a00 0.0; set a01 0.0; set a11 0.0; set b0 0.0; set b1 0.0
        foreach x $ja y $jb r $residual {
            set a00 [expr {$a00 + $x * $x}]
            set a01 [expr {$a01 + $x * $y}]
            set a11 [expr {$a11 + $y * $y}]
            set b0 [expr {$b0 - $x * $r}]
            set b1 [expr {$b1 - $y * $r}]
        }
        set improved 0
        while {$damping < 1e6} {
            set d00 [expr {$a00 * (1 + $damping) + 1e-12}]
            set d11 [expr {$a11 * (1 + $damping) + 1e-12}]
            set det [expr {$d00 * $d11 - $a01 * $a01}]
            set step_a [expr {max(-1.0, min(1.0, ($b0 * $d11 - $b1 * $a01) / $det))}]
            set step_b [expr {max(-1.0, min(1.0, ($b1 * $d00 - $b0 * $a01) / $det))}]
            set trial $parameters
            dict set trial tau_comparator [expr {min(50e-9, max(0.1e-9, [dict get $parameters tau_comparator] * exp($step_a)))}]
            dict set trial v_overdrive [expr {min(50e-3, max(0.05e-3, [dict get $parameters v_overdrive] * exp($step_b)))}]
            set moved [apply $residual_of $folder $osdi $trial $codes $measured $stop $vdd comparator_fit]
            set trial_cost [tcl::mathop::+ {*}[lmap r $moved {expr {$r ** 2}}]]
            if {$trial_cost < $cost} {
                set improved [expr {$cost - $trial_cost > 1e-3 * $cost}]
                set parameters $trial
                set residual $moved
                set cost $trial_cost
                set damping [expr {$damping / 10}]
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved} {
            break
        }
    }
    foreach code $codes r $residual {
        dict set parameters fit_error_freq_code${code}_pct [expr {100 * (exp(-$r) - 1)}]
    }
    return $parameters
}
