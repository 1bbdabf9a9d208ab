#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "supply_post: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: supply_post.tcl DIRECTORY"
}
set directory [lindex $argv 0]

# the deck runs 1.62 V first, then 1.98 V
foreach {name vdd} {low 1.62 high 1.98} {
    if {[catch {measure::clock_frequency [file join $directory vdd_$name.txt] $vdd} frequency($name)]} {
        fail $frequency($name)
    }
}
foreach name {low high} {
    puts [format "f_vdd_%s_mhz = %.5f" $name [expr {$frequency($name) * 1e-6}]]
}
puts [format "dfreq_pct = %.4f" [expr {100.0 * ($frequency(high) / $frequency(low) - 1)}]]
