set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# run a tool with its output in a log, and stop on failure with the log's tail
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set lines [split [string trimright [read_text $log]] "\n"]
        puts stderr [join [lrange $lines end-29 end] "\n"]
        fail "[lindex $args 0] failed, log in $log"
    }
}

# tools and kit
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} { fail "missing tool $tool" }
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
if {![file isfile [file join $flow_home Makefile]]} { fail "no OpenROAD flow under $flow_home" }
set lib_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set slow_lib [file join $lib_dir sky130_fd_sc_hd__ss_100C_1v60.lib]
set fast_lib [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]
set rules [file join $pdk_root sky130A libs.tech openlane rules.openrcx.sky130A]
foreach path [list $slow_lib $fast_lib $rules.max.calibre $rules.min.calibre] {
    if {![file isfile $path]} { fail "missing kit file $path" }
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
foreach name {logs objects reports results flow.log extract.log sta.log 6_final_max.spef 6_final_min.spef} {
    file delete -force [file join $run $name]
}
file mkdir $run

# stock flow
# drop an outer make's job server, which this make cannot reach through tclsh
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
set env(PDK_ROOT) $pdk_root
run_logged [file join $run flow.log] make -C $flow_home \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run NUM_CORES=1

set results [file join $run results sky130hd telrix_trim base]
set reports [file join $run reports sky130hd telrix_trim base]
set logs [file join $run logs sky130hd telrix_trim base]
foreach path [list $results/6_final.odb $results/6_final.v $results/6_final.gds] {
    if {![file isfile $path]} { fail "missing result $path" }
}

# routing and antenna violations
set drc [regexp -all -line {^violation type:} [read_text $reports/5_route_drc.rpt]]
set found [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} [read_text $logs/5_2_route.log]]
if {$found eq ""} { fail "no antenna count in $logs/5_2_route.log" }
set antenna [lindex $found end]

# parasitics
# extract the slow corner with the kit's maximum rules and the fast corner with its minimum rules
write_text $run/extract.tcl [string map [list @odb $results/6_final.odb @rules $rules @run $run] {
read_db @odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @rules.max.calibre
write_spef @run/6_final_max.spef
extract_parasitics -ext_model_file @rules.min.calibre
write_spef @run/6_final_min.spef
}]
run_logged $run/extract.log openroad -no_init -no_splash -threads 1 -exit $run/extract.tcl

# timing at both corners
write_text $run/sta.tcl [string map [list @slow_lib $slow_lib @fast_lib $fast_lib @netlist $results/6_final.v \
        @run $run @sdc [file join $root flow telrix_trim.sdc]] {
define_corners slow fast
read_liberty -corner slow @slow_lib
read_liberty -corner fast @fast_lib
read_verilog @netlist
link_design telrix_trim
read_spef -corner slow @run/6_final_max.spef
read_spef -corner fast @run/6_final_min.spef
set ::clock_tree_built 1
read_sdc @sdc
report_parasitic_annotation
with_output_to_variable problems { check_setup -verbose }
if {$problems ne ""} {
    puts $problems
    exit 1
}
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded
    report_checks -path_delay min -corner $corner -format full_clock_expanded
    puts "worst $corner setup [sta::worst_slack -max -corner $corner]"
    puts "worst $corner hold [sta::worst_slack -min -corner $corner]"
}
}]
run_logged $run/sta.log sta -no_init -no_splash -threads 1 -exit $run/sta.tcl

set timing [read_text $run/sta.log]
foreach side {setup hold} {
    set worst ""
    foreach corner {slow fast} {
        if {![regexp -line "^worst $corner $side (\\S+)\$" $timing -> slack]
                || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no $side slack at the $corner corner in $run/sta.log"
        }
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    set figure($side) [format %.3f $worst]
}

puts "violations = [expr {$drc + $antenna}]"
puts "setup_slack_ns = $figure(setup)"
puts "hold_slack_ns = $figure(hold)"
