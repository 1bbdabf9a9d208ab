#!/usr/bin/env tclsh

# writes the dc sweeps and transient tables of tests/cases/model from a known
# quad, so that model_tests.tcl can read them back and break them

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]

set truth {kp_per_c 2.45e-4 theta 0.316}
set folder [file join $root tests cases model]
set names {v-sweep v(xdut.vc1) v(xdut.vc2) v(xdut.in1) v(xdut.in2) v(xdut.xint.vg1) v(xdut.xint.vg2)
           v(xdut.vth_h) v(xdut.vth_l) i(vforce_1) i(vforce_2)}

proc row {values} {
    join [lmap value $values {format %.10e $value}] "  "
}

proc sweep {name step} {
    global truth names
    set lines [list [join $names "  "]]
    for {set code 0} {$code < 64} {incr code $step} {
        set vc1 1.508
        set vc2 [expr {$vc1 - 0.1072 * 1.017 ** $code}]
        set high [expr {$name ne "low"}]
        set in1 [expr {$high ? 0.157 : 0.544}]
        set in2 [expr {$high ? 0.544 : 0.157}]
        set split [expr {$name eq "split" ? 0.005 : 0.0}]
        set vg1 [expr {0.35 + $split}]
        set vg2 [expr {0.35 - $split}]
        lassign [model::conductances $truth $vc1 $vc2 0.3505 0.35] g gn
        set current [expr {$g * ($in1 - $in2) - $gn * ($vg1 - $vg2)}]
        lappend lines [row [list $code $vc1 $vc2 $in1 $in2 $vg1 $vg2 0.3994 0.3021 [expr {$current / 2}] [expr {-$current / 2}]]]
    }
    return [join $lines \n]\n
}

proc write {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# the string's taps from one operating point, written at two codes
proc taps {} {
    set names [list v-sweep v(xdut.vc1)]
    for {set code 0} {$code < 63} {incr code} {
        lappend names v(xdut.xdac.tap$code)
    }
    lappend names v(xdut.ip)
    set lines [list [join $names "  "]]
    foreach sweep {31 32} {
        set row [list $sweep 1.508]
        for {set code 0} {$code < 64} {incr code} {
            lappend row [expr {1.508 - 0.1072 * 1.017 ** $code}]
        }
        lappend lines [row $row]
    }
    return [join $lines \n]\n
}

foreach case {good truncated garbled short} {
    write [file join $folder $case dc_taps.txt] [taps]
    foreach name {low high split} {
        write [file join $folder $case dc_$name.txt] [sweep $name 9]
    }
}
set low [sweep low 9]
write [file join $folder truncated dc_low.txt] [string range $low 0 end-40]
write [file join $folder garbled dc_low.txt] [string map {"1.5080000000e+00" "1.50800.00e+00"} $low]
write [file join $folder short dc_low.txt] [join [lrange [split $low \n] 0 end-2] \n]\n

# a transient table cut in its last row, and one with a garbled field
set header {time v(xdut.q) v(clkout) v(xdut.outp) v(xdut.outn)}
set rows [list [join $header "  "]]
for {set i 0} {$i < 8} {incr i} {
    lappend rows [row [list [expr {$i * 1e-9}] 1.8 1.8 [expr {0.3 + 0.01 * $i}] [expr {0.4 - 0.01 * $i}]]]
}
write [file join $folder tran_truncated.txt] [string range [join $rows \n] 0 end-20]
write [file join $folder tran_garbled.txt] [string map {"1.8000000000e+00  1.8" "1.8000000000e+00  1,8"} [join $rows \n]]\n

# Slow sweeps of the comparator as the trim bench runs them, 20 mV/us through
# +-80 mV about each threshold, with the decision a steep line through the
# trip point: offsets of -5 mV (high) and +3 mV (low), one at 79.5 mV
# (within the window's last millivolt), and one comparator that never trips.
proc sweeps {offset_high offset_low} {
    set corners {0 -0.08 0.2e-6 -0.08 8.2e-6 0.08 16.2e-6 -0.08 16.4e-6 -0.08 16.6e-6 -0.08 24.6e-6 0.08 32.6e-6 -0.08}
    set times {}
    for {set t 0.0} {$t < 32.61e-6} {set t [expr {$t + 0.2e-6}]} {
        lappend times $t
    }
    foreach offset [list $offset_high $offset_high $offset_low $offset_low] start {0.2e-6 8.2e-6 16.6e-6 24.6e-6} sign {1 -1 1 -1} {
        set centre [expr {$start + 4e-6 + $sign * $offset / 20e3}]
        for {set k -50} {$k <= 50} {incr k} {
            lappend times [expr {$centre + $k * 2e-9}]
        }
    }
    set lines [list "time  v(xdut.decision)  v(xdut.outp)  v(xdut.vth)"]
    foreach t [lsort -real -unique [lmap t $times {format %.10e $t}]] {
        set level [expr {$t < 16.3e-6 ? 0.3994 : 0.3031}]
        set offset [expr {$t < 16.3e-6 ? $offset_high : $offset_low}]
        set relative -0.08
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$t >= $t0 && $t <= $t1} {
                set relative [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
                break
            }
        }
        set decision [expr {1.8 * min(1.0, max(0.0, 0.5 + ($relative - $offset) / 0.4e-3))}]
        lappend lines [row [list $t $decision [expr {$level + $relative}] $level]]
    }
    return [join $lines \n]\n
}
write [file join $folder trips_good.txt] [sweeps -5e-3 3e-3]
write [file join $folder trips_clipped.txt] [sweeps -79.5e-3 3e-3]
write [file join $folder trips_never.txt] [sweeps -0.2 -0.2]

# Driven ramps through trip points at 0.40 V and 0.30 V at 0.5, 1, 2 and
# 3.5 mV/ns, the threshold node at 0.405 V and 0.295 V (offsets of -5 mV and
# +5 mV), the node stepping 1 ns after each reversal, and the reference
# reversing after the model's own delay for a lag of 3 ns and an overdrive
# of 0.4 mV. The second table ends before the last falling edge.
proc driven {stop} {
    set corners [list 0 0.29 20e-9 0.29]
    set events {}
    set t 20e-9
    foreach slope {0.5e6 1e6 2e6 3.5e6} {
        set margin [expr {5e-3 + 12e-9 * $slope}]
        set delay [model::lag_delay 3e-9 0.4e-3 $slope]
        set t [expr {$t + 10e-9}]
        lappend corners $t [expr {0.30 - $margin}]
        lappend events [expr {$t + ($margin + 0.1) / $slope + $delay}]
        set t [expr {$t + (0.1 + 2 * $margin) / $slope}]
        lappend corners $t [expr {0.40 + $margin}]
        lappend events [expr {$t + ($margin + 0.1) / $slope + $delay}]
        set t [expr {$t + (0.1 + 2 * $margin) / $slope}]
        lappend corners $t [expr {0.30 - $margin}]
    }
    set times {}
    for {set u 0.0} {$u < $stop} {set u [expr {$u + 2e-9}]} {
        lappend times $u
    }
    foreach {u v} $corners {
        lappend times $u
    }
    foreach event $events {
        foreach d {-0.2e-9 0 0.2e-9 1e-9 1.2e-9} {
            lappend times [expr {$event + $d}]
        }
    }
    set lines [list "time  v(xdut.outp)  v(xdut.vth)  v(xdut.in1)  v(xdut.in2)"]
    foreach u [lsort -real -unique [lmap u $times {format %.10e $u}]] {
        if {$u > $stop} {
            continue
        }
        set outp [lindex $corners end]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$u >= $t0 && $u <= $t1} {
                set outp [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($u - $t0) / ($t1 - $t0) : $v1}]
                break
            }
        }
        set state 1.0
        foreach event $events {
            if {$u >= $event + 0.2e-9} {
                set state [expr {-$state}]
            } else {
                if {$u > $event - 0.2e-9} {
                    set state [expr {$state * ($event - $u) / 0.2e-9}]
                }
                break
            }
        }
        set count [llength [lmap event $events {expr {$u >= $event + 1e-9 ? 1 : [continue]}}]]
        set vth [expr {$count % 2 ? 0.295 : 0.405}]
        lappend lines [row [list $u $outp $vth [expr {0.35 + $state * 0.2}] [expr {0.35 - $state * 0.2}]]]
    }
    return [join $lines \n]\n
}
write [file join $folder driven_good.txt] [driven 1.1e-6]
write [file join $folder driven_short.txt] [driven 1.05e-6]

# The reference across the quad in place, reversing 2 ns before each turn
# of the ramp at 100, 200, 300 and 400 ns, through 0.2 ns; the second table
# misses the reversal before the turn at 300 ns.
proc reference {reversals} {
    set times {}
    for {set t 0.0} {$t <= 450e-9} {set t [expr {$t + 1e-9}]} {
        lappend times $t
    }
    foreach event $reversals {
        foreach d {-0.1e-9 0 0.1e-9} {
            lappend times [expr {$event + $d}]
        }
    }
    set lines [list "time  v(xdut.in1)  v(xdut.in2)"]
    foreach t [lsort -real -unique [lmap t $times {format %.10e $t}]] {
        set state 1.0
        foreach event $reversals {
            if {$t >= $event + 0.1e-9} {
                set state [expr {-$state}]
            } elseif {$t > $event - 0.1e-9} {
                set state [expr {$state * ($event - $t) / 0.1e-9}]
                break
            } else {
                break
            }
        }
        lappend lines [row [list $t [expr {0.35 + $state * 0.2}] [expr {0.35 - $state * 0.2}]]]
    }
    return [join $lines \n]\n
}
write [file join $folder reversal_good.txt] [reference {98e-9 198e-9 298e-9 398e-9}]
write [file join $folder reversal_missing.txt] [reference {98e-9 198e-9 398e-9}]
