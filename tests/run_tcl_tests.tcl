#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set script_dir [file join $root tcl]
set case_dir [file join $root tests cases]

# Tolerances catch a factor of 2, a swapped edge or a sign with a wide margin.
set tolerance {
    freq_mhz   {relative 0.001}
    duty_pct   {absolute 0.2}
    t_start_us {absolute 0.002}
    t_bias_us  {absolute 0.002}
    t_restart_us   {absolute 0.002}
    period_min_pct {absolute 0.05}
    pulse_min_pct  {absolute 0.2}
    f_code0_mhz   {relative 0.001}
    f_code63_mhz  {relative 0.001}
    duty_code0_pct  {absolute 0.2}
    duty_code63_pct {absolute 0.2}
    f_vdd_low_mhz  {relative 0.001}
    f_vdd_high_mhz {relative 0.001}
    dfreq_pct     {absolute 0.01}
}

proc read_expect {path} {
    set chan [open $path r]
    set entries {}
    while {[gets $chan line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend entries {*}$line
        }
    }
    close $chan
    return $entries
}

# exit status, stdout and stderr of one run
proc run_post {script file arguments} {
    set error_file [file tempfile error_path]
    close $error_file
    set status 0
    if {[catch {exec [info nameofexecutable] $script $file {*}$arguments 2> $error_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output "" output
        } else {
            set status -1
            set output ""
        }
    }
    set chan [open $error_path r]
    set errors [read $chan]
    close $chan
    file delete $error_path
    return [list $status $output [string trim $errors]]
}

proc figures_of {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {$line ne ""} {
            dict set figures bad_line $line
        }
    }
    return $figures
}

proc check_case {name} {
    global case_dir script_dir tolerance
    set expect [read_expect [file join $case_dir $name.expect]]
    set file [file join $case_dir $name.txt]
    if {[dict exists $expect file]} {
        set file [file join $case_dir [dict get $expect file]]
    }
    if {[dict exists $expect directory]} {
        set file [file join $case_dir [dict get $expect directory]]
    }
    set script osc_post.tcl
    if {[dict exists $expect script]} {
        set script [dict get $expect script]
    }
    lassign [run_post [file join $script_dir $script] $file [dict get $expect args]] status output errors

    if {[dict exists $expect error]} {
        set message [dict get $expect error]
        if {$status == 0} {
            return "exit 0, expected a failure with \"$message\""
        }
        if {[string first $message $errors] < 0} {
            return "exit $status with \"$errors\", expected \"$message\""
        }
        if {[string trim $output] ne ""} {
            return "failed as expected but printed \"$output\" on stdout"
        }
        return ""
    }

    if {$status != 0} {
        return "exit $status: $errors"
    }
    set figures [figures_of $output]
    set wanted [lsort [lmap key [dict keys $expect] {
        expr {$key in {args script directory file tolerance} ? [continue] : $key}
    }]]
    if {[lsort [dict keys $figures]] ne $wanted} {
        return "printed [lsort [dict keys $figures]], expected $wanted"
    }
    set problems {}
    foreach key $wanted {
        set value [dict get $figures $key]
        set target [dict get $expect $key]
        set rule [dict get $tolerance $key]
        if {[dict exists $expect tolerance $key]} {
            set rule [dict get $expect tolerance $key]
        }
        lassign $rule kind limit
        set bound [expr {$kind eq "relative" ? $limit * abs($target) : $limit}]
        if {![string is double -strict $value] || abs($value - $target) > $bound} {
            lappend problems "$key $value, expected $target +- [format %g $bound]"
        }
    }
    return [join $problems "; "]
}

set passed 0
set failed 0
set names [lmap path [lsort [glob -nocomplain -directory $case_dir *.expect]] {
    file rootname [file tail $path]
}]
if {[llength $names] == 0} {
    puts "no cases in $case_dir"
    incr failed
}
foreach name $names {
    set problem [check_case $name]
    if {$problem eq ""} {
        puts [format "pass  %s" $name]
        incr passed
    } else {
        puts [format "FAIL  %s: %s" $name $problem]
        incr failed
    }
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
