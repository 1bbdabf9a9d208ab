package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # threshold and body-effect figures of the quad, held while the fit moves
    # its scale and mobility; their one source is the model's own defaults
    variable held {}
    set chan [open [file join $root model telrix_osc.va] r]
    set text [read $chan]
    close $chan
    foreach name {vt0 gamma psi0 v_decision} {
        if {![regexp "parameter real $name = (\\S+?)\[ ;\]" $text -> value]} {
            error "model/telrix_osc.va gives no default for $name"
        }
        dict set held $name $value
    }
    variable decision_width [dict get $held v_decision]

    # nodes of the transistor oscillator that the fit reads
    variable probes {
        v(xdut.q) v(clkout) v(xdut.outp) v(xdut.outn) v(xdut.in1) v(xdut.in2)
        v(xdut.xint.vg1) v(xdut.xint.vg2) v(xdut.vth) v(xdut.vth_h) v(xdut.vth_l)
        v(xdut.vc1) v(xdut.vc2) i(vdd)
    }

    # the string's 64 taps, code 0 nearest VC1; the last is the string's foot
    variable taps {}
    for {set code 0} {$code < 63} {incr code} {
        lappend taps v(xdut.xdac.tap$code)
    }
    lappend taps v(xdut.ip)

    # nodes and currents of the dc sweeps
    variable statics {
        v(xdut.vc1) v(xdut.vc2) v(xdut.in1) v(xdut.in2) v(xdut.xint.vg1) v(xdut.xint.vg2)
        v(xdut.vth_h) v(xdut.vth_l) i(vforce_1) i(vforce_2)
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

# mean delay from the model's outp meeting vth_high (rising) or vth_low
# (falling) on the line before each turn to the turn itself
proc model::turn_delay {phase vth_high vth_low} {
    set delays {}
    foreach turn [dict get $phase turns] {
        lassign $turn t slope intercept
        set level [expr {2 * (($slope > 0 ? $vth_high : $vth_low) - [dict get $phase vcm_out])}]
        lappend delays [expr {$t - ($level - $intercept) / $slope}]
    }
    return [mean $delays]
}

# Time-weighted mean of a sliced list of time and value pairs. The step
# follows the edges, so samples crowd at the reversals, and a plain mean of
# samples weighs their spikes many times over.
proc model::time_mean {pairs} {
    if {[llength $pairs] < 4} {
        error "a time mean needs two or more samples"
    }
    set area 0.0
    foreach {t0 v0} [lrange $pairs 0 end-2] {t1 v1} [lrange $pairs 2 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set span [expr {[lindex $pairs end-1] - [lindex $pairs 0]}]
    if {$span <= 0} {
        error "a time mean over no time"
    }
    return [expr {$area / $span}]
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
    set dv [lmap a $column(vc1) b $column(vc2) {expr {$a - $b}}]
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
    set lines {}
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
        lappend lines [list {*}[line_fit $ts $vs] $b]
        set half [dict create slope $slope \
            vx [time_mean [slice $times $vx $a $b]] \
            vin [time_mean [slice $times $vin $a $b]] \
            cm_in [time_mean [slice $times $cm_in $a $b]] \
            cm_ground [time_mean [slice $times $cm_ground $a $b]] \
            cm_out [time_mean [slice $times $cm_out $a $b]] \
            dv [time_mean [slice $times $dv $a $b]]]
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

    foreach key {slope vx vin cm_in cm_ground cm_out dv} {
        set up($key) [mean [lmap h $rising {dict get $h $key}]]
        set down($key) [mean [lmap h $falling {dict get $h $key}]]
    }
    set last [lindex $edges end]
    set window [list $first $last]

    # Turns of the ramp, where the lines through the middle of two ramps meet,
    # each with the line before it. The delay in place runs from outp meeting
    # a threshold on that line to the turn (proc turn_delay), and holds the
    # comparator, the buffer, the switches and the integrator's own settling
    # at the reversal.
    set turns {}
    foreach before [lrange $lines 0 end-1] after [lrange $lines 1 end] {
        lassign $before slope_before intercept_before end_before
        lassign $after slope_after intercept_after
        set turn [expr {($intercept_after - $intercept_before) / ($slope_before - $slope_after)}]
        lappend turns [list $turn $slope_before $intercept_before $end_before]
    }

    # Take each threshold where outp first meets the comparator's own input
    # after the middle of the ramp before a turn. That node rings beyond the
    # divider taps after each reversal and is still settling when the ramp
    # arrives, and as the switches turn over it can pass outp again. The
    # output common mode moves with the ramp, since the quad's common-mode
    # current reverses with the state, so each level is taken in the model's
    # terms, the common mode plus half the differential output at that instant.
    set common [time_mean [slice $times $cm_out $first $last]]
    set overdrive [lmap p $column(outp) v $column(vth) {expr {$p - $v}}]
    set crossings(rise) [measure::crossings $times $overdrive 0 rise]
    set crossings(fall) [measure::crossings $times $overdrive 0 fall]
    set levels(rise) {}
    set levels(fall) {}
    foreach turn $turns {
        lassign $turn t slope intercept end
        set edge [expr {$slope > 0 ? "rise" : "fall"}]
        foreach crossing $crossings($edge) {
            if {$crossing > $end && $crossing < $t} {
                lappend levels($edge) [expr {$common + 0.5 * [interpolate $times $vo $crossing]}]
                break
            }
        }
    }
    foreach edge {rise fall} key {vth_high vth_low} {
        if {[llength $levels($edge)] < 2} {
            error "from [format %.3g $from] s to [format %.3g $to] s: outp meets the threshold before a turn on its ${edge} [llength $levels($edge)] times"
        }
        set threshold($key) [mean $levels($edge)]
    }

    set figures [dict create \
        from $from to $to periods [llength $periods] turns $turns \
        freq_mhz [expr {1e-6 / $period}] \
        period_spread_pct [expr {100 * ([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $period}] \
        slope [expr {($up(slope) - $down(slope)) / 2}] \
        vx [expr {($up(vx) - $down(vx)) / 2}] \
        vin [expr {($up(vin) - $down(vin)) / 2}] \
        vcm_in [expr {($up(cm_in) + $down(cm_in)) / 2}] \
        vcm_ground [expr {($up(cm_ground) + $down(cm_ground)) / 2}] \
        vcm_out [expr {($up(cm_out) + $down(cm_out)) / 2}] \
        vth_high $threshold(vth_high) vth_low $threshold(vth_low)]
    # VC1 - VC2 during the ramps, where the quad conducts; at the reversals
    # the string rings by 15 mV
    dict set figures dv [expr {($up(dv) + $down(dv)) / 2}]
    foreach key {vth_h vth_l vc1} {
        dict set figures $key [time_mean [slice $times $column($key) {*}$window]]
    }
    dict set figures idd [expr {-[time_mean [slice $times $column(idd) {*}$window]]}]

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
    variable held
    set gamma [dict get $held gamma]
    set psi0 [dict get $held psi0]
    set vt0 [dict get $held vt0]
    set theta [dict get $parameters theta]
    set kp_per_c [dict get $parameters kp_per_c]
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
    set scale 1.0
    if {[dict exists $parameters gn_scale]} {
        set scale [expr {[dict get $parameters gn_scale] + [dict get $parameters gn_slope] * ($vc1 - $vc2)}]
    }
    set gn [expr {$scale * ($a * $vp1 + $b * $vp2 - ($a + $b) * $vcm_ground)}]
    return [list $g $gn]
}

# The string's table at every code from the levels of its taps, and the
# quad's conductances at every ninth code from the three dc sweeps on the
# oscillator's own instances, taken as the mrc_core bench takes them: G from
# the two decision states, g_N from the 10 mV split of the virtual grounds.
proc model::dc_figures {folder} {
    variable taps
    set table [measure::read_table [file join $folder dc_taps.txt]]
    set vc1 [lindex [measure::column $table v(xdut.vc1)] end]
    set string {}
    foreach tap $taps {
        lappend string [expr {$vc1 - [lindex [measure::column $table $tap] end]}]
    }
    foreach name {low high split} {
        set table [measure::read_table [file join $folder dc_$name.txt]]
        foreach key {vc1 vc2 in1 in2 xint.vg1 xint.vg2 vth_h vth_l} {
            set column($name,$key) [measure::column $table v(xdut.$key)]
        }
        set column($name,i1) [measure::column $table i(vforce_1)]
        set column($name,i2) [measure::column $table i(vforce_2)]
        if {[llength $column($name,vc1)] != 8} {
            error "the dc sweep $name gave [llength $column($name,vc1)] codes, 8 are needed"
        }
    }
    set result {}
    for {set code 0} {$code < 64} {incr code} {
        set point [dict create code $code vc1 $vc1 dv [lindex $string $code]]
        if {$code % 9 == 0} {
            set index [expr {$code / 9}]
            foreach name {low high split} {
                foreach key [array names column $name,*] {
                    set value([lindex [split $key ,] 1]) [lindex $column($key) $index]
                }
                set current($name) [expr {$value(i1) - $value(i2)}]
                set vin($name) [expr {$value(in1) - $value(in2)}]
                set ground($name) [expr {$value(xint.vg1) - $value(xint.vg2)}]
                if {$name eq "low"} {
                    set level [dict create vc1 $value(vc1) dv [expr {$value(vc1) - $value(vc2)}] \
                        vin [expr {abs($vin(low))}] vcm_in [expr {($value(in1) + $value(in2)) / 2}] \
                        vcm_ground [expr {($value(xint.vg1) + $value(xint.vg2)) / 2}] \
                        vth_high $value(vth_h) vth_low $value(vth_l)]
                }
            }
            if {abs($vin(low) - $vin(high)) < 0.1 || abs($ground(split) - $ground(high)) < 1e-3} {
                error "the dc sweeps at code $code did not reverse the reference or split the grounds"
            }
            if {abs([dict get $level dv] - [dict get $point dv]) > 1e-4} {
                error "the dc sweep at code $code selects VC1 - VC2 of [dict get $level dv] V against the string's tap at [dict get $point dv] V"
            }
            set g [expr {($current(low) - $current(high)) / ($vin(low) - $vin(high))}]
            set point [dict merge $point $level [dict create g $g \
                gn [expr {($g * ($vin(split) - $vin(high)) - ($current(split) - $current(high))) / ($ground(split) - $ground(high))}]]]
        } else {
            foreach key {vin vcm_in vcm_ground vth_high vth_low} {
                dict set point $key [dict get [lindex $result end] $key]
            }
        }
        lappend result $point
    }
    return $result
}

proc model::solve2 {a00 a01 a11 b0 b1} {
    set det [expr {$a00 * $a11 - $a01 * $a01}]
    if {$det == 0} {
        error "singular normal equations"
    }
    list [expr {($b0 * $a11 - $b1 * $a01) / $det}] [expr {($b1 * $a00 - $b0 * $a01) / $det}]
}

# Gauss-Newton on two parameters of a relative residual vector, each
# parameter kept within its range; the fit fails on a parameter at its bound
# or a residual above 0.5%.
proc model::least_squares {residuals parameters names ranges what} {
    set r [{*}$residuals $parameters]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set columns {}
        foreach name $names {
            set value [dict get $parameters $name]
            set step [expr {abs($value) * 1e-5 + 1e-9}]
            set trial $parameters
            dict set trial $name [expr {$value + $step}]
            lappend columns [lmap a [{*}$residuals $trial] b $r {expr {($a - $b) / $step}}]
        }
        lassign $columns x y
        set sums [lmap pair {{x x} {x y} {y y}} {
            tcl::mathop::+ {*}[lmap a [set [lindex $pair 0]] b [set [lindex $pair 1]] {expr {$a * $b}}]
        }]
        set b0 [expr {-[tcl::mathop::+ {*}[lmap a $x e $r {expr {$a * $e}}]]}]
        set b1 [expr {-[tcl::mathop::+ {*}[lmap a $y e $r {expr {$a * $e}}]]}]
        set cost [tcl::mathop::+ {*}[lmap e $r {expr {$e * $e}}]]
        set factor 1.0
        while {$factor > 1e-4} {
            set trial $parameters
            foreach name $names step [solve2 {*}$sums $b0 $b1] range $ranges {
                lassign $range low high
                dict set trial $name [expr {min($high, max($low, [dict get $parameters $name] + $factor * $step))}]
            }
            set moved [{*}$residuals $trial]
            if {[tcl::mathop::+ {*}[lmap e $moved {expr {$e * $e}}]] <= $cost} {
                break
            }
            set factor [expr {$factor / 4}]
        }
        set parameters $trial
        set r $moved
        if {$cost - [tcl::mathop::+ {*}[lmap e $r {expr {$e * $e}}]] < 1e-14} {
            break
        }
    }
    foreach name $names range $ranges {
        if {[dict get $parameters $name] in $range} {
            error "$what: $name sits on its bound [dict get $parameters $name]"
        }
    }
    set worst [tcl::mathfunc::max {*}[lmap e $r {expr {abs($e)}}]]
    if {$worst > 5e-3} {
        error "$what: a residual of [format %.3f [expr {100 * $worst}]]% exceeds 0.5%"
    }
    return [list $parameters [expr {100 * $worst}]]
}

# the quad's scale and mobility factor from G at every ninth code of the dc
# sweeps; kp_per_c holds siemens per square volt until the capacitance is known
proc model::fit_quad {dc} {
    set measured [lmap point $dc {expr {[dict exists $point g] ? $point : [continue]}}]
    set residuals [list apply {{measured parameters} {
        lmap point $measured {
            dict with point {}
            expr {[lindex [model::conductances $parameters $vc1 [expr {$vc1 - $dv}] $vcm_in $vcm_ground] 0] / $g - 1}
        }
    }} $measured]
    lassign [least_squares $residuals {kp_per_c 2e-4 theta 0.3} {kp_per_c theta} {{1e-6 1e-2} {0.0 3.0}} "quad fit to the dc conductances"] quad residual

    # g_n's correction, a line in vc1 - vc2 through the ratios of the split sweep
    set xs {}
    set ratios {}
    foreach point $measured {
        dict with point {
            lappend xs $dv
            lappend ratios [expr {$gn / [lindex [conductances $quad $vc1 [expr {$vc1 - $dv}] $vcm_in $vcm_ground] 1]}]
        }
    }
    lassign [line_fit $xs $ratios] slope intercept
    dict set quad gn_scale $intercept
    dict set quad gn_slope $slope
    set worst [tcl::mathfunc::max {*}[lmap x $xs r $ratios {expr {abs(($intercept + $slope * $x) / $r - 1)}}]]
    if {$worst > 5e-3} {
        error "quad fit to the dc conductances: g_n misses a line in vc1 - vc2 by [format %.3f [expr {100 * $worst}]]%"
    }
    return [list $quad [expr {max($residual, 100 * $worst)}]]
}

# The delay in place that the model gives, in its own equations: the ramp
# y = ramp + error is driven by g vin state less gn error, the ota's error
# follows the ramp's slope over wu, the decision comes once outp has passed
# the threshold by the overdrive, the lag follows it, and the threshold and
# the reference follow the state. Integrated by fourth-order Runge-Kutta
# from a settled rising ramp through one reversal, with the delay taken
# where the lines before the turn and through the middle of the next ramp
# meet, as on the transistors.
proc model::delay_of {tau overdrive turn} {
    variable decision_width
    dict with turn {}
    set width $decision_width
    set slope [expr {($g * $vin + $gn * $vos) / (1 + $gn / $wu)}]
    set derivative {{tau overdrive width g gn vin wu vos span ramp y lag} {
        set state [expr {tanh($lag / 0.1)}]
        set threshold [expr {$span * ($state - 1)}]
        set rate [expr {$wu * ($y - $ramp + $state * $vos)}]
        list $rate [expr {$g * $vin * $state - $gn * ($y - $ramp)}] \
            [expr {(-tanh((0.5 * $ramp - 0.5 * $threshold - $state * $overdrive) / $width) - $lag) / $tau}]
    }}
    set constants [list $tau $overdrive $width $g $gn $vin $wu $vos $span]
    set h [expr {min($tau, 1 / $wu, 2 * $width / $slope) / 20}]
    set t [expr {-32 * $width / $slope}]
    set ramp [expr {$slope * $t}]
    set y [expr {$ramp + $slope / $wu - $vos}]
    set lag [expr {tanh(16)}]
    set stop [expr {20 * $tau + 20 / $wu + 40 * ($overdrive + $width) / $slope + 2 * $span / $slope}]
    set last {}
    while {0.5 * $ramp > -0.5 * $span} {
        if {$t > $stop} {
            error "the model's ramp has not turned within [format %.3g $stop] s"
        }
        lassign [apply $derivative {*}$constants $ramp $y $lag] a1 b1 c1
        lassign [apply $derivative {*}$constants [expr {$ramp + $h * $a1 / 2}] [expr {$y + $h * $b1 / 2}] [expr {$lag + $h * $c1 / 2}]] a2 b2 c2
        lassign [apply $derivative {*}$constants [expr {$ramp + $h * $a2 / 2}] [expr {$y + $h * $b2 / 2}] [expr {$lag + $h * $c2 / 2}]] a3 b3 c3
        lassign [apply $derivative {*}$constants [expr {$ramp + $h * $a3}] [expr {$y + $h * $b3}] [expr {$lag + $h * $c3}]] a4 b4 c4
        set ramp [expr {$ramp + $h * ($a1 + 2 * $a2 + 2 * $a3 + $a4) / 6}]
        set y [expr {$y + $h * ($b1 + 2 * $b2 + 2 * $b3 + $b4) / 6}]
        set lag [expr {$lag + $h * ($c1 + 2 * $c2 + 2 * $c3 + $c4) / 6}]
        set t [expr {$t + $h}]
        set last $a4
    }
    if {$lag > -0.9 || abs($last / $slope + 1) > 0.01} {
        error "the model's ramp has not settled halfway down its next ramp"
    }
    # the rising line is slope * t; the falling one passes the midpoint
    return [expr {($ramp - $last * $t) / ($slope - $last)}]
}

# lag and overdrive of the comparator that meet the delays in place at codes
# 0 and 63, each at its own conductances and reference
proc model::fit_comparator {turns measured} {
    set residuals [list apply {{turns measured parameters} {
        lmap turn $turns delay $measured {
            expr {[model::delay_of [dict get $parameters tau_comparator] [dict get $parameters v_overdrive] $turn] / $delay - 1}
        }
    }} $turns $measured]
    set start [dict create tau_comparator [expr {0.5 * [lindex $measured 1] / log(2)}] v_overdrive 0.5e-3]
    least_squares $residuals $start {tau_comparator v_overdrive} {{0.1e-9 50e-9} {-10e-3 20e-3}} "comparator fit to the delays in place"
}

# Parameters from block figures: the quad and the string from the dc sweeps,
# and from the running oscillator at codes 0 and 63 alone the virtual
# grounds' error (the ota's unity-gain frequency and chopped offset), the
# capacitance that the ramp slope gives, the thresholds, the applied
# reference and the comparator's delay. No period enters the fit.
proc model::fit {dc phases start_time} {
    lassign [fit_quad $dc] quad quad_residual
    set low [dict get $phases 0]
    set high [dict get $phases 63]
    set inverse_wu [expr {([dict get $high vx] - [dict get $low vx]) / ([dict get $high slope] - [dict get $low slope])}]
    if {$inverse_wu <= 0} {
        error "the virtual-ground error does not grow with the ramp slope"
    }
    set wu [expr {1.0 / $inverse_wu}]
    set vos [expr {[dict get $low slope] * $inverse_wu - [dict get $low vx]}]
    set a0 2000.0

    # the integrating capacitance from the charge balance at each code
    set capacitance {}
    foreach code {0 63} {
        set phase [dict get $phases $code]
        dict with phase {
            lassign [conductances $quad $vc1 [expr {$vc1 - $dv}] $vcm_in $vcm_ground] g gn
            lappend capacitance [expr {($g * $vin - $gn * $vx) / ($slope * (1 + 1 / $a0))}]
        }
    }
    set c [mean $capacitance]
    set c_spread [expr {100 * ([lindex $capacitance 0] / [lindex $capacitance 1] - 1)}]
    if {abs($c_spread) > 0.5} {
        error "the capacitance from the ramp at code 0 differs by [format %.3f $c_spread]% from that at code 63"
    }

    set thresholds [list [mean [lmap p [list $low $high] {dict get $p vth_high}]] [mean [lmap p [list $low $high] {dict get $p vth_low}]]]
    set reversals {}
    foreach phase [list $low $high] {
        dict with phase {
            lassign [conductances $quad $vc1 [expr {$vc1 - $dv}] $vcm_in $vcm_ground] g gn
        }
        lappend reversals [dict create g [expr {$g / $c}] gn [expr {$gn / $c}] vin [dict get $phase vin] \
            wu $wu vos $vos span [expr {[lindex $thresholds 0] - [lindex $thresholds 1]}]]
    }
    set delays [lmap phase [list $low $high] {turn_delay $phase {*}$thresholds}]
    lassign [fit_comparator $reversals $delays] comparator comparator_residual
    set parameters [dict merge $comparator [dict create \
        vc1 [mean [lmap p [list $low $high] {dict get $p vc1}]] \
        wu $wu vos $vos a0 $a0 \
        kp_per_c [expr {[dict get $quad kp_per_c] / $c}] theta [dict get $quad theta] \
        gn_scale [dict get $quad gn_scale] gn_slope [dict get $quad gn_slope] \
        vin [mean [lmap p [list $low $high] {dict get $p vin}]] \
        vth_high [lindex $thresholds 0] vth_low [lindex $thresholds 1] \
        vcm_out [mean [lmap p [list $low $high] {dict get $p vcm_out}]] \
        vcm_in [mean [lmap p [list $low $high] {dict get $p vcm_in}]] \
        vcm_ground [mean [lmap p [list $low $high] {dict get $p vcm_ground}]] \
        t_start $start_time idd [mean [lmap p [list $low $high] {dict get $p idd}]] \
        fit_capacitance $c fit_capacitance_spread_pct $c_spread \
        fit_quad_residual_pct $quad_residual fit_comparator_residual_pct $comparator_residual]]

    set code 0
    foreach point $dc {
        dict set parameters dv_$code [dict get $point dv]
        incr code
    }
    return $parameters
}

# Parameters for the sweep from block figures alone, with no oscillator
# running: the quad and the string from the dc sweeps, the capacitance from
# their ac analysis, the ota's unity-gain frequency, offset and output
# common mode from the ota_fd bench, the thresholds from the comp bench, and
# the comparator's lag from the comp and outbuf benches' delays, from a
# threshold crossing to Q. The switches and the integrator's settling at the
# reversal are left out of that delay.
proc model::fit_blocks {dc capacitance blocks} {
    lassign [fit_quad $dc] quad quad_residual
    set middle [lindex $dc 32]
    set delay [expr {1e-9 * ([dict get $blocks delay_rise_ns] + [dict get $blocks delay_fall_ns] \
        + [dict get $blocks q_delay_rise_ns] + [dict get $blocks q_delay_fall_ns]) / 2}]
    if {$delay <= 0} {
        error "the comp and outbuf benches gave a delay of $delay s"
    }
    set parameters [dict create \
        vc1 [dict get $middle vc1] wu [expr {2 * acos(-1) * 1e6 * [dict get $blocks ugb_q0_mhz]}] \
        vos [expr {1e-3 * [dict get $blocks offset_chopped_mv]}] a0 2000.0 \
        kp_per_c [expr {[dict get $quad kp_per_c] / $capacitance}] theta [dict get $quad theta] \
        gn_scale [dict get $quad gn_scale] gn_slope [dict get $quad gn_slope] \
        vin [dict get $middle vin] vth_high [dict get $blocks vth_high_v] vth_low [dict get $blocks vth_low_v] \
        vcm_out [dict get $blocks out_cm_q0_v] vcm_in [dict get $middle vcm_in] \
        vcm_ground [dict get $middle vcm_ground] \
        tau_comparator [expr {$delay / log(2)}] v_overdrive 0.0 \
        fit_capacitance $capacitance fit_quad_residual_pct $quad_residual]
    set code 0
    foreach point $dc {
        dict set parameters dv_$code [dict get $point dv]
        incr code
    }
    return $parameters
}

# the transistors resumed at the code that the search chose, at every point
# of the stretch (time and code level pairs)
proc model::check_resumed_code {levels code} {
    foreach {t level} $levels {
        if {abs($level - $code) > 0.01} {
            error "the transistors ran at code [format %.3f $level] at [format %.4g $t] s, the search chose $code"
        }
    }
}

# the fit and the transistor run share one mismatch draw: VC1 - VC2 at the
# chosen code agrees within 1 mV between the dc table and the running ramps
proc model::check_draw {fitted_mv running_mv} {
    if {abs($fitted_mv - $running_mv) > 1.0} {
        error "VC1 - VC2 at the chosen code is [format %.3f $running_mv] mV in the transistors against [format %.3f $fitted_mv] mV in the fit"
    }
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
    set status [catch {exec ngspice -b $deck >& $log} message]
    if {![file exists $log]} {
        error "ngspice did not run: $message"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {$status} {
        error "ngspice exited with an error on $deck (log $log)"
    }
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
