#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "range_post: $message"
    exit 1
}

set usage "usage: range_post.tcl DIRECTORY -vdd VOLTS"
if {[llength $argv] != 3 || [lindex $argv 1] ne "-vdd"} {
    fail $usage
}
lassign $argv directory - vdd
if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 10} {
    fail "-vdd $vdd is not a supply voltage"
}

foreach code {0 63} {
    if {[catch {measure::clock_table [file join $directory code$code.txt] $vdd} figures($code)]} {
        fail $figures($code)
    }
}
foreach code {0 63} {
    puts [format "f_code%d_mhz = %.5f" $code [expr {[dict get $figures($code) frequency] * 1e-6}]]
    puts [format "duty_code%d_pct = %.3f" $code [dict get $figures($code) duty]]
}
