#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "build_cosim: $message"
    exit 1
}

proc main {argv} {
    global root

    if {[llength $argv] != 1} {
        fail "usage: build_cosim.tcl FOLDER"
    }
    set folder [file normalize [lindex $argv 0]]
    set wrapper [file join $root benches trim telrix_trim_cosim.sv]
    set rtl [file join $root rtl telrix_trim.sv]
    foreach source [list $wrapper $rtl] {
        if {![file readable $source]} {
            fail "missing source $source"
        }
    }
    file mkdir $folder

    # copy the wrapper as a .v file
    # vlnggen names the shared object and its object folder after the first
    # argument that ends in .v and ignores .sv, so the wrapper is passed under
    # that name. Verilator reads it as SystemVerilog all the same.
    set top telrix_trim_cosim
    set library [file join $folder $top.so]
    file delete -force $library [file join $folder ${top}_obj_dir] \
        [file join $folder inputs.h] [file join $folder outputs.h] [file join $folder inouts.h]
    file copy -force $wrapper [file join $folder $top.v]

    # vlnggen quits with status 0 when verilator fails, so the shared object
    # itself and the log are the evidence of a good build.
    set log [file join $folder build_cosim.log]
    cd $folder
    if {[catch {exec ngspice vlnggen -- --top-module $top -j 1 $top.v $rtl \
            < /dev/null >& $log} message]} {
        fail "ngspice vlnggen failed: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^%Error.*$} $text error]} {
        fail "verilator reported \"$error\" (see $log)"
    }
    if {![file exists $library]} {
        fail "vlnggen left no $library (see $log)"
    }
    puts $library
}

main $argv
