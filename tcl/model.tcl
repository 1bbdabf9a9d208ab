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

# mean delay from the model's outp meeting the high trip point (rising) or
# the low one (falling) on the line before each turn to the turn itself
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

# edges of Q within a stretch, both ways
proc model::edges {times q from to vdd} {
    set edges [lsort -real [concat \
        [measure::crossings $times $q [expr {$vdd / 2}] rise] \
        [measure::crossings $times $q [expr {$vdd / 2}] fall]]]
    return [lmap t $edges {expr {$t > $from && $t < $to ? $t : [continue]}}]
}

# whole periods from the first edge on, and the last three whole periods
proc model::periods {edges} {
    set periods {}
    for {set i 2} {$i < [llength $edges]} {incr i 2} {
        lappend periods [expr {[lindex $edges $i] - [lindex $edges $i-2]}]
    }
    set last {}
    for {set i [expr {[llength $edges] - 1}]} {$i >= 2 && [llength $last] < 3} {incr i -2} {
        lappend last [expr {[lindex $edges $i] - [lindex $edges $i-2]}]
    }
    return [list $periods $last]
}

# frequency of the transistors over a stretch (MHz), before any fit step
proc model::window_frequency {table from to vdd} {
    set edges [edges [measure::scale $table] [measure::column $table v(xdut.q)] $from $to $vdd]
    if {[llength $edges] < 3} {
        error "from [format %.3g $from] s to [format %.3g $to] s: [llength $edges] edges of Q, a whole period needs 3"
    }
    return [expr {1e-6 / [mean [lindex [periods $edges] 0]]}]
}

# The trim reaches 7.76 to 8.24 MHz only if code 63 runs at 7.76 MHz or
# more and code 0 at 8.24 MHz or less.
proc model::check_range {freq_code0 freq_code63} {
    if {$freq_code63 < 7.76 || $freq_code0 > 8.24} {
        error [format "the sample is out of the trim's range: code 0 runs at %.4f MHz and code 63 at %.4f MHz on the transistors, against at most 8.24 MHz at code 0 and at least 7.76 MHz at code 63" $freq_code0 $freq_code63]
    }
}

# the last three periods of a stretch agree within 0.1%
proc model::check_settled {phase} {
    set spread [dict get $phase settle_spread_pct]
    if {$spread > 0.1} {
        error [format "from %.3g s to %.3g s: the last three periods spread by %.3f%%, more than 0.1%%, so the stretch has not settled" [dict get $phase from] [dict get $phase to] $spread]
    }
}

# Figures of one settled stretch of the running oscillator, from to to (s),
# with the comparator's offsets at the high and low thresholds (V). The ramp
# figures come from the middle half of each half period, clear of the switch
# and chopper transients at the reversals.
proc model::phase_figures {table from to vdd {offsets {0.0 0.0}}} {
    lassign $offsets offset_high offset_low
    set times [measure::scale $table]
    foreach {key name} {
        q v(xdut.q) clock v(clkout) outp v(xdut.outp) outn v(xdut.outn)
        in1 v(xdut.in1) in2 v(xdut.in2) vg1 v(xdut.xint.vg1) vg2 v(xdut.xint.vg2)
        vth v(xdut.vth) vth_h v(xdut.vth_h) vth_l v(xdut.vth_l) vc1 v(xdut.vc1) vc2 v(xdut.vc2) idd i(vdd)
    } {
        set column($key) [measure::column $table $name]
    }

    set edges [edges $times $column(q) $from $to $vdd]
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
    lassign [periods $edges] periods settling
    set period [mean $periods]

    foreach key {slope vx vin cm_in cm_ground cm_out dv} {
        set up($key) [mean [lmap h $rising {dict get $h $key}]]
        set down($key) [mean [lmap h $falling {dict get $h $key}]]
    }
    set last [lindex $edges end]
    set window [list $first $last]

    # Turns of the ramp, where the lines through the middle of two ramps meet,
    # each with the line before it. The delay in place runs from outp meeting
    # a trip point on that line to the turn (proc turn_delay), and holds the
    # comparator, the buffer, the switches and the integrator's own settling
    # at the reversal.
    set turns {}
    foreach before [lrange $lines 0 end-1] after [lrange $lines 1 end] {
        lassign $before slope_before intercept_before end_before
        lassign $after slope_after intercept_after
        set turn [expr {($intercept_after - $intercept_before) / ($slope_before - $slope_after)}]
        lappend turns [list $turn $slope_before $intercept_before $end_before]
    }

    # Take each trip point where outp first meets the comparator's own input
    # plus the offset at that threshold, after the middle of the ramp before a
    # turn. That node rings beyond the divider taps after each reversal and is
    # still settling when the ramp arrives, and as the switches turn over it
    # can pass outp again. The output common mode moves with the ramp, since
    # the quad's common-mode current reverses with the state, so each level is
    # taken in the model's terms, the common mode plus half the differential
    # output at that instant. The threshold is that level less the offset. A
    # crossing where the node steps by 5 mV within 1 ns is the node's own
    # reversal, not the ramp meeting the trip point.
    set common [time_mean [slice $times $cm_out $first $last]]
    foreach edge {rise fall} offset [list $offset_high $offset_low] {
        set overdrive [lmap p $column(outp) v $column(vth) {expr {$p - $v - $offset}}]
        set crossings($edge) [measure::crossings $times $overdrive 0 $edge]
        set levels($edge) {}
    }
    foreach turn $turns {
        lassign $turn t slope intercept end
        set edge [expr {$slope > 0 ? "rise" : "fall"}]
        foreach crossing $crossings($edge) {
            if {$crossing > $end && $crossing < $t && abs([interpolate $times $column(vth) $crossing]
                    - [interpolate $times $column(vth) [expr {$crossing - 1e-9}]]) < 5e-3} {
                lappend levels($edge) [expr {$common + 0.5 * [interpolate $times $vo $crossing]}]
                break
            }
        }
    }
    foreach edge {rise fall} key {vth_high vth_low} offset [list $offset_high $offset_low] {
        if {[llength $levels($edge)] < 2} {
            error "from [format %.3g $from] s to [format %.3g $to] s: outp meets the trip point before a turn on its ${edge} [llength $levels($edge)] times"
        }
        set threshold($key) [expr {[mean $levels($edge)] - $offset}]
    }

    set figures [dict create \
        from $from to $to periods [llength $periods] turns $turns \
        freq_mhz [expr {1e-6 / $period}] \
        period_spread_pct [expr {100 * ([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $period}] \
        settle_spread_pct [expr {100 * ([tcl::mathfunc::max {*}$settling] - [tcl::mathfunc::min {*}$settling]) / [mean $settling]}] \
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
    # compare as numbers, since a bound written 50e-9 reads back as 5e-08
    foreach name $names range $ranges {
        lassign $range low high
        if {[dict get $parameters $name] <= $low || [dict get $parameters $name] >= $high} {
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

# The delays in place that the model gives, in its own equations, from the
# trip point to the turn and from the trip point to the reversal: the ramp
# y = ramp + error is driven by g vin less gn error, the ota's error follows
# the ramp's slope over wu, the decision comes once outp has passed the
# threshold by the overdrive, the lag follows it, the threshold follows the
# state, and the quad's current follows the state through the integrator's
# turn (tau_turn, none where it is zero). The reversal is where the lag
# crosses zero. Integrated by fourth-order Runge-Kutta from a settled rising
# ramp through one reversal, with the turn taken where the lines before it
# and through the middle of the next ramp meet, as on the transistors.
proc model::delay_of {tau overdrive turn} {
    variable decision_width
    set tau_turn 0.0
    dict with turn {}
    set width $decision_width
    set slope [expr {($g * $vin + $gn * $vos) / (1 + $gn / $wu)}]
    set derivative {{tau overdrive width g gn vin wu vos span tau_turn ramp y lag current} {
        set state [expr {tanh($lag / 0.1)}]
        set threshold [expr {$span * ($state - 1)}]
        set rate [expr {$wu * ($y - $ramp + $state * $vos)}]
        if {$tau_turn > 0} {
            set drive $current
            set follow [expr {($state - $current) / $tau_turn}]
        } else {
            set drive $state
            set follow 0.0
        }
        list $rate [expr {$g * $vin * $drive - $gn * ($y - $ramp)}] \
            [expr {(-tanh((0.5 * $ramp - 0.5 * $threshold - $state * $overdrive) / $width) - $lag) / $tau}] $follow
    }}
    set constants [list $tau $overdrive $width $g $gn $vin $wu $vos $span $tau_turn]
    set h [expr {min($tau, 1 / $wu, 2 * $width / $slope) / 20}]
    if {$tau_turn > 0} {
        set h [expr {min($h, $tau_turn / 10)}]
    }
    set t [expr {-32 * $width / $slope}]
    set ramp [expr {$slope * $t}]
    set y [expr {$ramp + $slope / $wu - $vos}]
    set lag [expr {tanh(16)}]
    set current 1.0
    set stop [expr {20 * $tau + 20 / $wu + 20 * $tau_turn + 40 * ($overdrive + $width) / $slope + 2 * $span / $slope}]
    set last {}
    set reversal {}
    while {0.5 * $ramp > -0.5 * $span} {
        if {$t > $stop} {
            error "the model's ramp has not turned within [format %.3g $stop] s"
        }
        set state [list $ramp $y $lag $current]
        set k1 [apply $derivative {*}$constants {*}$state]
        set k2 [apply $derivative {*}$constants {*}[lmap v $state k $k1 {expr {$v + $h * $k / 2}}]]
        set k3 [apply $derivative {*}$constants {*}[lmap v $state k $k2 {expr {$v + $h * $k / 2}}]]
        set k4 [apply $derivative {*}$constants {*}[lmap v $state k $k3 {expr {$v + $h * $k}}]]
        set previous $lag
        lassign [lmap v $state a $k1 b $k2 c $k3 d $k4 {expr {$v + $h * ($a + 2 * $b + 2 * $c + $d) / 6}}] ramp y lag current
        if {$reversal eq "" && $lag <= 0} {
            set reversal [expr {$t + $h * $previous / ($previous - $lag)}]
        }
        set t [expr {$t + $h}]
        set last [lindex $k4 0]
    }
    if {$lag > -0.9 || abs($last / $slope + 1) > 0.01} {
        error "the model's ramp has not settled halfway down its next ramp"
    }
    # the rising line is slope * t; the falling one passes the midpoint
    return [list [expr {($ramp - $last * $t) / ($slope - $last)}] $reversal]
}

# Delays in place of one settled stretch, each the mean over its turns:
# from outp meeting the trip point on the line before a turn to the first
# reversal of the reference across the quad (IN1 - IN2 crossing zero) after
# it, and from that reversal to the turn. Trips are the high and low trip
# points (V).
proc model::reversal_delays {table phase trips} {
    set times [measure::scale $table]
    set reference [lmap a [measure::column $table v(xdut.in1)] b [measure::column $table v(xdut.in2)] {expr {$a - $b}}]
    set reversals [lsort -real [concat [measure::crossings $times $reference 0 rise] [measure::crossings $times $reference 0 fall]]]
    set comparator {}
    set integrator {}
    foreach turn [dict get $phase turns] {
        lassign $turn t slope intercept
        set level [expr {2 * (($slope > 0 ? [lindex $trips 0] : [lindex $trips 1]) - [dict get $phase vcm_out])}]
        set trip [expr {($level - $intercept) / $slope}]
        set index [lsearch -real -sorted -bisect $reversals $trip]
        set reversal [lindex $reversals $index+1]
        if {$reversal eq "" || $reversal >= $t} {
            error [format "no reversal of the reference across the quad between the trip point at %.6g s and the turn at %.6g s" $trip $t]
        }
        lappend comparator [expr {$reversal - $trip}]
        lappend integrator [expr {$t - $reversal}]
    }
    return [dict create comparator [mean $comparator] turn [mean $integrator]]
}

# The integrator's turn at codes 0 and 63: the time constant of the quad's
# current after the reversal that makes the model's delay from the reversal
# to the turn meet the transistors' in place, found by secant steps, since
# the turn moves by about the time constant. Each reversal holds the
# figures that delay_of takes with the transistors' delay after the
# reversal (tran_turn) and the half period (half). A time constant at or past
# 0 or 20 ns, or a residual above 0.5% of the half period, fails.
proc model::fit_turn {tau overdrive reversals} {
    set result {}
    dict for {code reversal} $reversals {
        set target [dict get $reversal tran_turn]
        set trial 0.0
        set miss {}
        for {set step 0} {$step < 6} {incr step} {
            lassign [delay_of $tau $overdrive [dict merge $reversal [dict create tau_turn $trial]]] delay reversed
            set model [expr {$delay - $reversed}]
            set error [expr {$model - $target}]
            if {$miss ne "" && $error != $miss} {
                set next [expr {$trial - $error * ($trial - $previous) / ($error - $miss)}]
            } else {
                set next [expr {$trial - $error}]
            }
            if {abs($error) < 1e-12 || $next <= 0 || $next >= 20e-9} {
                break
            }
            lassign [list $trial $error $next] previous miss trial
        }
        if {$trial <= 0 || $trial >= 20e-9 || $next <= 0 || $next >= 20e-9} {
            error [format "the integrator's turn at code %s: the transistors turn %.3f ns after the reversal and the model %.3f ns with a time constant of %.3f ns, which sits on its bound of 0 or 20 ns" \
                $code [expr {1e9 * $target}] [expr {1e9 * $model}] [expr {1e9 * $trial}]]
        }
        set share [expr {100 * $error / [dict get $reversal half]}]
        if {abs($share) > 0.5} {
            error [format "the integrator's turn at code %s: the model turns %.3f ns after the reversal against %.3f ns on the transistors, %.3f%% of the half period, more than 0.5%%" \
                $code [expr {1e9 * $model}] [expr {1e9 * $target}] $share]
        }
        dict set result $code [dict create tau_turn $trial tran $target model $model share_pct $share]
    }
    return $result
}

# The model's delay from outp passing the trip point on a ramp of the given
# slope (V/s) to its lag crossing zero, where the switches reverse. Once the
# decision has passed its width the lag decays alone, so the rest is exact.
proc model::lag_delay {tau overdrive slope} {
    variable decision_width
    set width $decision_width
    set h [expr {min($tau / 20, $width / $slope / 10)}]
    set t [expr {($overdrive - 8 * $width) / $slope}]
    set settled [expr {(abs($overdrive) + 8 * $width) / $slope}]
    set lag 1.0
    set rate {{tau overdrive width slope t lag} {
        expr {(-tanh(($slope * $t - tanh($lag / 0.1) * $overdrive) / $width) - $lag) / $tau}
    }}
    while {$t < $settled} {
        set k1 [apply $rate $tau $overdrive $width $slope $t $lag]
        set k2 [apply $rate $tau $overdrive $width $slope [expr {$t + $h / 2}] [expr {$lag + $h * $k1 / 2}]]
        set k3 [apply $rate $tau $overdrive $width $slope [expr {$t + $h / 2}] [expr {$lag + $h * $k2 / 2}]]
        set k4 [apply $rate $tau $overdrive $width $slope [expr {$t + $h}] [expr {$lag + $h * $k3}]]
        set next [expr {$lag + $h * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6}]
        if {$next <= 0} {
            return [expr {$t + $h * $lag / ($lag - $next)}]
        }
        set lag $next
        set t [expr {$t + $h}]
    }
    return [expr {$t + $tau * log(1 + $lag)}]
}

# Lag and overdrive of the comparator from its delays on driven ramps, each
# point a slope (V/s), the mean delay of its two edges and the span between
# the trip points (V). A residual counts as its share of the half period
# that a ramp of that slope takes across the span, so it weighs as it moves
# the frequency.
proc model::fit_lag {points} {
    set residuals [list apply {{points parameters} {
        lmap point $points {
            dict with point {}
            set model [model::lag_delay [dict get $parameters tau_comparator] [dict get $parameters v_overdrive] $slope]
            expr {($model - $delay) / ($span / $slope + $delay)}
        }
    }} $points]
    lassign [line_fit [lmap point $points {expr {1 / [dict get $point slope]}}] \
        [lmap point $points {dict get $point delay}]] overdrive intercept
    set start [dict create tau_comparator [expr {min(max($intercept / log(2), 0.2e-9), 45e-9)}] \
        v_overdrive [expr {min(max($overdrive, -9e-3), 19e-3)}]]
    lassign [least_squares $residuals $start {tau_comparator v_overdrive} {{0.1e-9 50e-9} {-10e-3 20e-3}} \
        "comparator fit to the driven delays"] comparator residual
    set worst 0.0
    foreach point $points {
        dict with point {}
        set miss [expr {[lag_delay [dict get $comparator tau_comparator] [dict get $comparator v_overdrive] $slope] - $delay}]
        if {abs($miss) > abs($worst)} {
            set worst $miss
        }
    }
    return [dict merge $comparator [dict create fit_comparator_residual_pct $residual fit_comparator_residual_ns [expr {1e9 * $worst}]]]
}

# Offsets of the comparator from the slow sweeps of outp through each
# threshold with the threshold node held (columns v(xdut.decision),
# v(xdut.outp) and v(xdut.vth)): outp less the threshold where the decision
# crosses half the supply, the mean of the rising and falling sweep, with
# the larger move between the two sweeps and the span between the trip
# points. A trip within 1 mV of the window's edge, or none, is a clipped
# search.
proc model::trip_offsets {table vdd window} {
    set times [measure::scale $table]
    set decision [measure::column $table v(xdut.decision)]
    set difference [lmap p [measure::column $table v(xdut.outp)] v [measure::column $table v(xdut.vth)] {expr {$p - $v}}]
    set rises [measure::crossings $times $decision [expr {$vdd / 2}] rise]
    set falls [measure::crossings $times $decision [expr {$vdd / 2}] fall]
    if {[llength $rises] != 2 || [llength $falls] != 2} {
        error "the comparator's trip search is clipped: the decision rose [llength $rises] and fell [llength $falls] times over the sweeps of [format %.0f [expr {1e3 * $window}]] mV about each threshold, twice each are needed"
    }
    set offsets {}
    set trips {}
    set spread 0.0
    foreach rise $rises fall $falls name {high low} {
        set up [interpolate $times $difference $rise]
        set down [interpolate $times $difference $fall]
        lappend trips [expr {[interpolate $times [measure::column $table v(xdut.outp)] $rise] / 2 + [interpolate $times [measure::column $table v(xdut.outp)] $fall] / 2}]
        foreach value [list $up $down] {
            if {abs($value) > $window - 1e-3} {
                error [format "the comparator's trip search is clipped: the %s trip lies %.3f mV from the threshold, within 1 mV of the window's edge at %.0f mV" $name [expr {1e3 * $value}] [expr {1e3 * $window}]]
            }
        }
        set spread [expr {max($spread, abs($up - $down))}]
        lappend offsets [expr {($up + $down) / 2}]
    }
    if {$spread > 1e-3} {
        error [format "the comparator's trip moves by %.3f mV between the rising and the falling sweep, more than 1 mV" [expr {1e3 * $spread}]]
    }
    return [list {*}$offsets $spread [expr {[lindex $trips 0] - [lindex $trips 1]}]]
}

# Delays of the comparator on the driven ramps, from outp meeting the trip
# point (the threshold node plus the offset) to the reversal of the
# reference across the quad, for the rising edge at the high threshold and
# the falling edge at the low one. Crossings while the threshold node still
# moves are the node's own step at a reversal and are left out. Each slope
# (V/s) gives one delay of each edge, matched by outp's own slope.
proc model::driven_delays {table offsets slopes} {
    set times [measure::scale $table]
    set outp [measure::column $table v(xdut.outp)]
    set vth [measure::column $table v(xdut.vth)]
    set reference [lmap a [measure::column $table v(xdut.in1)] b [measure::column $table v(xdut.in2)] {expr {$a - $b}}]
    set reversals [lsort -real [concat [measure::crossings $times $reference 0 rise] [measure::crossings $times $reference 0 fall]]]
    set found {}
    foreach edge {rise fall} offset $offsets sign {1 -1} {
        set difference [lmap p $outp v $vth {expr {$p - $v - $offset}}]
        foreach t [measure::crossings $times $difference 0 $edge] {
            if {$t < [lindex $times 0] + 4e-9} {
                continue
            }
            set before [expr {$t - 4e-9}]
            set slope [expr {([interpolate $times $outp $t] - [interpolate $times $outp $before]) / 4e-9}]
            if {$sign * $slope <= 0 || abs([interpolate $times $vth $t] - [interpolate $times $vth $before]) > 1e-3} {
                continue
            }
            set index [lsearch -real -sorted -bisect $reversals $t]
            if {$index + 1 >= [llength $reversals]} {
                continue
            }
            lappend found [list $edge [expr {abs($slope)}] [expr {[lindex $reversals $index+1] - $t}]]
        }
    }
    set result {}
    foreach slope $slopes {
        set point [dict create slope $slope]
        foreach edge {rise fall} {
            set matches [lmap item $found {
                lassign $item kind measured delay
                expr {$kind eq $edge && abs($measured / $slope - 1) < 0.1 ? [list $measured $delay] : [continue]}
            }]
            if {[llength $matches] != 1} {
                error [format "the driven comparator run gave %d delays of the %s edge at %.2f mV/ns, one is needed" [llength $matches] $edge [expr {1e-6 * $slope}]]
            }
            lassign [lindex $matches 0] measured delay
            dict set point slope_$edge $measured
            dict set point delay_$edge $delay
        }
        lappend result $point
    }
    return $result
}

# The trip points (V) of the fit: the thresholds in place at codes 0 and 63,
# each the mean of the two codes, plus the comparator's offsets.
proc model::trips {phases comparator} {
    set high [mean [lmap code {0 63} {dict get $phases $code vth_high}]]
    set low [mean [lmap code {0 63} {dict get $phases $code vth_low}]]
    list [expr {$high + [dict get $comparator offset_high]}] [expr {$low + [dict get $comparator offset_low]}]
}

# Parameters from block figures: the quad and the string from the dc sweeps,
# the comparator's offsets, lag and overdrive from its own trip sweeps and
# driven ramps, and from the running oscillator at codes 0 and 63 alone the
# virtual grounds' error (the ota's unity-gain frequency and chopped offset),
# the capacitance that the ramp slope gives, the thresholds, the applied
# reference and the integrator's turn, from the delays in place after each
# reversal (inplace, code to the dict of proc reversal_delays). No period
# enters the fit. The delay in place from a trip point to the reversal
# becomes the comparator's check (proc check_delays).
proc model::fit {dc phases start_time comparator inplace} {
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

    set trips [trips $phases $comparator]
    set offset_high [dict get $comparator offset_high]
    set offset_low [dict get $comparator offset_low]
    set tau [dict get $comparator tau_comparator]
    set overdrive [dict get $comparator v_overdrive]
    set reversals [dict create]
    foreach code {0 63} {
        set phase [dict get $phases $code]
        dict with phase {
            lassign [conductances $quad $vc1 [expr {$vc1 - $dv}] $vcm_in $vcm_ground] g gn
        }
        dict set reversals $code [dict create g [expr {$g / $c}] gn [expr {$gn / $c}] vin [dict get $phase vin] \
            wu $wu vos $vos span [expr {[lindex $trips 0] - [lindex $trips 1]}] \
            tran_turn [dict get $inplace $code turn] half [expr {0.5e-6 / [dict get $phase freq_mhz]}]]
    }
    set turns [fit_turn $tau $overdrive $reversals]

    # the comparator in place against its driven ramps, and the whole delay
    # from the trip point to the turn with the fitted turn
    set checks [dict create]
    foreach code {0 63} {
        set phase [dict get $phases $code]
        set half [dict get $reversals $code half]
        lassign [delay_of $tau $overdrive [dict merge [dict get $reversals $code] [dict create tau_turn [dict get $turns $code tau_turn]]]] model
        set tran [turn_delay $phase {*}$trips]
        dict set checks $code [dict create {*}[comparator_check $tau $overdrive [expr {0.5 * [dict get $phase slope]}] \
            [dict get $inplace $code comparator] $half] \
            turn_tran [dict get $turns $code tran] turn_model [dict get $turns $code model] \
            tau_turn [dict get $turns $code tau_turn] tran $tran model $model \
            share_pct [expr {100 * ($model - $tran) / $half}]]
    }
    set parameters [dict merge [dict filter $comparator key tau_comparator v_overdrive fit_*] [dict create \
        vc1 [mean [lmap p [list $low $high] {dict get $p vc1}]] \
        wu $wu vos $vos a0 $a0 \
        kp_per_c [expr {[dict get $quad kp_per_c] / $c}] theta [dict get $quad theta] \
        gn_scale [dict get $quad gn_scale] gn_slope [dict get $quad gn_slope] \
        vin [mean [lmap p [list $low $high] {dict get $p vin}]] \
        vth_high [expr {[lindex $trips 0] - $offset_high}] vth_low [expr {[lindex $trips 1] - $offset_low}] \
        vcm_out [mean [lmap p [list $low $high] {dict get $p vcm_out}]] \
        vcm_in [mean [lmap p [list $low $high] {dict get $p vcm_in}]] \
        vcm_ground [mean [lmap p [list $low $high] {dict get $p vcm_ground}]] \
        t_start $start_time idd [mean [lmap p [list $low $high] {dict get $p idd}]] \
        fit_capacitance $c fit_capacitance_spread_pct $c_spread \
        v_offset [expr {($offset_high + $offset_low) / 2}] v_offset_difference [expr {$offset_low - $offset_high}] \
        fit_quad_residual_pct $quad_residual fit_delay_checks $checks]]

    set code 0
    foreach point $dc {
        dict set parameters dv_$code [dict get $point dv]
        incr code
    }

    # the turn's time constant moves with g between codes 0 and 63, in the
    # model's own terms
    foreach code {0 63} name {low high} {
        set point [lindex $dc $code]
        dict set parameters g_turn_$name [lindex [conductances $parameters [dict get $parameters vc1] \
            [expr {[dict get $parameters vc1] - [dict get $point dv]}] [dict get $parameters vcm_in] [dict get $parameters vcm_ground]] 0]
        dict set parameters tau_turn_$name [dict get $turns $code tau_turn]
    }
    return $parameters
}

# the comparator's delay in place from the trip point to the reversal (s)
# against its driven ramps' lag and overdrive at outp's slope (V/s), with its
# share of the half period
proc model::comparator_check {tau overdrive slope measured half} {
    set predicted [lag_delay $tau $overdrive $slope]
    dict create comparator_tran $measured comparator_model $predicted \
        comparator_share_pct [expr {100 * ($predicted - $measured) / $half}]
}

# The comparator's delay in place from the trip point to the reversal at
# codes 0 and 63 meets the lag and overdrive from its driven ramps within
# 0.5% of the half period. A miss moves the frequency by about twice its
# share, since the ramp runs on by the miss and then comes back, so this
# holds the comparator's own error to 1% of the 1.2% that the model may
# read above the transistors.
proc model::check_delays {checks} {
    dict for {code check} $checks {
        dict with check {}
        if {abs($comparator_share_pct) > 0.5} {
            error [format "the comparator's delay from the trip point to the reversal at code %s is %.3f ns in place against %.3f ns from its driven ramps, %.3f%% of the half period, more than 0.5%%" $code [expr {1e9 * $comparator_tran}] [expr {1e9 * $comparator_model}] $comparator_share_pct]
        }
    }
}

# a figure of the block benches, or a plain failure naming it
proc model::block {blocks name} {
    if {![dict exists $blocks $name]} {
        error "the block benches printed no $name"
    }
    return [dict get $blocks $name]
}

# Parameters for the sweep from block figures alone, with no oscillator
# running: the quad and the string from the dc sweeps, the capacitance from
# their ac analysis, the ota's unity-gain frequency, offset and output
# common mode from the ota_fd bench, the thresholds and offsets from the comp
# bench, and the comparator's lag from the comp and outbuf benches' delays,
# from a trip-point crossing to Q. With the comp bench's delays at 0.7, 2
# and 3.5 mV/ns the lag and overdrive are fitted as on the trim bench, and
# with its 2 mV/ns pair alone the lag holds the whole delay. The switches and
# the integrator's settling at the reversal are left out of that delay.
proc model::fit_blocks {dc capacitance blocks} {
    lassign [fit_quad $dc] quad quad_residual
    set middle [lindex $dc 32]
    set offset_high [expr {1e-3 * [block $blocks offset_high_mv]}]
    set offset_low [expr {1e-3 * [block $blocks offset_low_mv]}]
    set vth_high [block $blocks vth_high_v]
    set vth_low [block $blocks vth_low_v]
    set buffer [expr {1e-9 * ([block $blocks q_delay_rise_ns] + [block $blocks q_delay_fall_ns]) / 2}]
    set slopes {}
    foreach suffix {_slow "" _fast} slope {0.7e6 2e6 3.5e6} {
        if {$suffix eq "" || [dict exists $blocks delay_rise${suffix}_ns] || [dict exists $blocks delay_fall${suffix}_ns]} {
            lappend slopes [dict create slope $slope span [expr {$vth_high + $offset_high - $vth_low - $offset_low}] \
                delay [expr {1e-9 * ([block $blocks delay_rise${suffix}_ns] + [block $blocks delay_fall${suffix}_ns]) / 2 + $buffer}]]
        }
    }
    if {[llength $slopes] == 3} {
        set comparator [fit_lag $slopes]
    } elseif {[llength $slopes] == 1} {
        set delay [dict get [lindex $slopes 0] delay]
        if {$delay <= 0} {
            error "the comp and outbuf benches gave a delay of $delay s"
        }
        set comparator [dict create tau_comparator [expr {$delay / log(2)}] v_overdrive 0.0]
    } else {
        error "the comp bench printed delays at [expr {[llength $slopes] - 1}] of the slow and fast slopes, both or neither are needed"
    }
    set parameters [dict merge $comparator [dict create \
        vc1 [dict get $middle vc1] wu [expr {2 * acos(-1) * 1e6 * [block $blocks ugb_q0_mhz]}] \
        vos [expr {1e-3 * [block $blocks offset_chopped_mv]}] a0 2000.0 \
        kp_per_c [expr {[dict get $quad kp_per_c] / $capacitance}] theta [dict get $quad theta] \
        gn_scale [dict get $quad gn_scale] gn_slope [dict get $quad gn_slope] \
        vin [dict get $middle vin] vth_high $vth_high vth_low $vth_low \
        v_offset [expr {($offset_high + $offset_low) / 2}] v_offset_difference [expr {$offset_low - $offset_high}] \
        vcm_out [block $blocks out_cm_q0_v] vcm_in [dict get $middle vcm_in] \
        vcm_ground [dict get $middle vcm_ground] \
        fit_capacitance $capacitance fit_quad_residual_pct $quad_residual]]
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
