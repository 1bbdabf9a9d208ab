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
