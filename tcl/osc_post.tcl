#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "osc_post: $message"
    exit 1
}

proc parse_arguments {argv} {
    set usage "usage: osc_post.tcl FILE -vdd VOLTS -clock NAME -enable NAME ?-bias NAME?"
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        fail "no waveform file given\n$usage"
    }
    set options [dict create file [lindex $argv 0]]
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -vdd - -clock - -enable - -bias {
                if {$value eq ""} {
                    fail "option $option needs a value\n$usage"
                }
                dict set options [string range $option 1 end] $value
            }
            default {
                fail "unknown option \"$option\"\n$usage"
            }
        }
    }
    foreach required {vdd clock enable} {
        if {![dict exists $options $required]} {
            fail "missing option -$required\n$usage"
        }
    }
    set vdd [dict get $options vdd]
    if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 10} {
        fail "-vdd $vdd is not a supply voltage"
    }
    return $options
}

proc main {argv} {
    set options [parse_arguments $argv]
    set threshold [expr {[dict get $options vdd] / 2.0}]

    if {[catch {
        set table [measure::read_table [dict get $options file]]
        set figures [measure::oscillator $table $threshold \
            [dict get $options clock] [dict get $options enable]]
        set start [measure::start_figures $table $threshold [dict get $options clock] \
            [dict get $options enable] [dict get $figures final]]
        if {[dict exists $options bias]} {
            set t_bias [measure::bias_settle $table [dict get $options bias] \
                [dict get $figures t_en] [dict get $figures t_off]]
        }
    } message]} {
        fail $message
    }

    puts [format "freq_mhz = %.5f" [expr {[dict get $figures frequency] * 1e-6}]]
    puts [format "duty_pct = %.3f" [dict get $figures duty]]
    puts [format "t_start_us = %.4f" [expr {[dict get $figures t_start] * 1e6}]]
    set final [dict get $figures final]
    puts [format "period_min_pct = %.3f" [expr {100.0 * ([dict get $start period_min] / $final - 1)}]]
    puts [format "pulse_min_pct = %.3f" [expr {100.0 * [dict get $start pulse_min] / $final}]]
    set restarts [dict get $start restarts]
    if {[llength $restarts] > 0} {
        puts [format "t_restart_us = %.4f" [expr {[tcl::mathfunc::max {*}$restarts] * 1e6}]]
    }
    if {[info exists t_bias]} {
        puts [format "t_bias_us = %.4f" [expr {$t_bias * 1e6}]]
    }
}

main $argv
exit 0
