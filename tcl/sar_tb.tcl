#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "sar_tb: $message"
    exit 1
}

# run a tool with its output in a log, and return its exit status
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        fail "[lindex $args 0] did not run: $message"
    }
    return 0
}

proc read_log {log} {
    if {[catch {open $log} channel]} {
        fail "cannot read $log: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# the one line NAME = N of a log
proc figure {log name} {
    set found {}
    foreach line [read_log $log] {
        if {[regexp "^\\s*$name\\s*=" $line]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        fail "$log holds [llength $found] lines of $name, expected one"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [string trimright [lindex $found 0]] -> value]} {
        fail "cannot parse \"[lindex $found 0]\" in $log"
    }
    return $value
}

proc main {} {
    global env root

    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build sar_tb]
    }
    file mkdir $work

    set rtl [file join $root rtl telrix_trim.sv]
    set model [file join $root benches sar_tb oscillator_model.sv]
    set bench [file join $root benches sar_tb sar_tb.sv]
    set reset_test [file join $root benches sar_tb reset_test.sv]
    foreach source [list $rtl $model $bench $reset_test] {
        if {![file readable $source]} {
            fail "missing source $source"
        }
    }

    # verilator bench
    # The generated C++ is built at -O0: the bench runs for about a second, and
    # the optimised build takes twice as long as the unoptimised one.
    set objects [file join $work verilator]
    file delete -force $objects
    set log [file join $work verilator_build.log]
    if {[run $log verilator --binary --timing --no-sched-zero-delay -j 1 \
            -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
            --Mdir $objects --top-module sar_tb $rtl $model $bench] != 0} {
        fail "verilator build failed, see $log"
    }
    set log [file join $work sar_tb.log]
    set status [run $log [file join $objects Vsar_tb]]
    if {$status != 0} {
        fail "verilator bench exited with status $status, see $log"
    }
    set failures [figure $log failures]
    foreach line [read_log $log] {
        if {[regexp {^(case |  miss: )} $line]} {
            puts $line
        }
    }

    # icarus reset test
    set image [file join $work reset_test.vvp]
    file delete -force $image
    set log [file join $work reset_test_build.log]
    if {[run $log iverilog -g2012 -o $image $rtl $model $reset_test] != 0} {
        fail "iverilog build failed, see $log"
    }
    set log [file join $work reset_test.log]
    set status [run $log vvp -n $image]
    set unknown_outputs [figure $log unknown_outputs]
    if {$status != 0 && $unknown_outputs == 0} {
        fail "reset test exited with status $status and no unknown output, see $log"
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown_outputs"
}

main
