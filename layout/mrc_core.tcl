# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mrc_core.tcl
# places are in um with the origin at the quad's centre; the core is mirror
# symmetric about x = 0, which swaps side 1 and side 2

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# quad row, dummies at both ends
# name, centre x, left diffusion, right diffusion, gate
set quad {
    D1 -30 VSS VSS VSS
    M1 -18 IN1 VG1 VC1
    M2  -6 VG2 IN1 VC2
    M3   6 IN2 VG1 VC2
    M4  18 VG2 IN2 VC1
    D2  30 VSS VSS VSS
}

# integrating capacitors, one diagonal a side
# name, column sign, row, top plate, bottom plate
set caps {
    C1a -1 top    VG1 OUT1
    C2a  1 top    VG2 OUT2
    C2b -1 bottom VG2 OUT2
    C1b  1 bottom VG1 OUT1
}

# horizontal metal2 buses, centre y
array set bus {
    VC2 -7.6  VC1 -6.0
    OUT1 6.0  VG1 7.6  IN1 9.2  IN2 10.8  VG2 12.4  OUT2 14.0
}
set bus_half 0.5
set bus_end 36.5

# capacitor array: 4 um between bottom plates, 3.6 um between rows
set cap_x 16.43
set cap_y(bottom) 30.7
set cap_y(top) 61.7

# substrate ring, measured to its contact centres
set ring_x 38.5
set ring_bottom -10.0
set ring_top 77.5

# unit cells from the kit's generators
# each quad device stays one 7 um unit: split units would fall in the model's
# 3 to 5 um width bin and lose the wide-device mobility spread
load mrc_core_nfet
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge \
    [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
    {w 7 l 10 nf 1 m 1 guard 0 topc 0 botc 1}]

load mrc_core_mim
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 27 l 27 nx 1 ny 1}]

# keep the ring's metal1 vias at 90% of each side, since full sides put
# contacts of two sides at each corner closer than the mcon spacing
load mrc_core_ring
set ring_y [expr {($ring_bottom + $ring_top) / 2.0}]
box values 0 ${ring_y}um 0 ${ring_y}um
sky130::guard_ring [expr {2.0 * $ring_x}] [expr {$ring_top - $ring_bottom}] [dict merge \
    $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub \
     viagb 90 viagt 90 viagl 90 viagr 90}]

load mrc_core
box values 0 0 0 0
place mrc_core_ring 0 0 0

# buses
foreach net [array names bus] {
    rect metal2 -$bus_end [expr {$bus($net) - $bus_half}] $bus_end [expr {$bus($net) + $bus_half}]
}

# quad: diffusion straps up to the buses, gate straps down
foreach {name xc left right gate} $quad {
    place mrc_core_nfet 0 $xc 0
    if {$gate eq "VSS"} {
        # short the dummy under one metal1 plate and take it to the ring
        rect metal1 [expr {$xc - 5.26}] -3.89 [expr {$xc + 5.26}] 3.5
        set outer [expr {$xc < 0 ? -$ring_x : $ring_x}]
        rect metal1 [expr {min($outer, $xc)}] -4.4 [expr {max($outer, $xc)}] -3.5
        continue
    }
    foreach net [list $left $right] xs [list [expr {$xc - 5.145}] [expr {$xc + 5.145}]] {
        set y $bus($net)
        rect metal1 [expr {$xs - 0.25}] 3.0 [expr {$xs + 0.25}] [expr {$y + 0.4}]
        rect via1 [expr {$xs - 0.25}] [expr {$y - 0.4}] [expr {$xs + 0.25}] [expr {$y + 0.4}]
    }
    set y $bus($gate)
    rect metal1 [expr {$xc - 0.5}] [expr {$y - 0.4}] [expr {$xc + 0.5}] -3.7
    rect via1 [expr {$xc - 0.4}] [expr {$y - 0.4}] [expr {$xc + 0.4}] [expr {$y + 0.4}]
}

# capacitors: the top plate comes down on metal4, the bottom plate on metal3
foreach {name side row top bottom} $caps {
    set xc [expr {$side * $cap_x}]
    set yc $cap_y($row)
    place mrc_core_mim [expr {$side < 0 ? "0" : "h"}] $xc $yc
    set yt $bus($top)
    set yb $bus($bottom)
    if {$row eq "top"} {
        # top row: both drops run down the outer channel
        set a [expr {$side * 32.6}]
        set b [expr {$side * 33.6}]
        rect metal4 [expr {min($b, $side * 30.2)}] [expr {$yc - 0.5}] [expr {max($b, $side * 30.2)}] [expr {$yc + 0.5}]
        rect metal4 [expr {min($a, $b)}] [expr {$yt - 0.4}] [expr {max($a, $b)}] [expr {$yc + 0.5}]
        set c [expr {$side * 35.0}]
        set d [expr {$side * 36.0}]
        rect metal3 [expr {min($d, $side * 30.6)}] [expr {$yc - 6.5}] [expr {max($d, $side * 30.6)}] [expr {$yc - 5.5}]
        rect metal3 [expr {min($c, $d)}] [expr {$yb - 0.4}] [expr {max($c, $d)}] [expr {$yc - 5.5}]
    } else {
        # bottom row: both drops run straight down
        set a [expr {$side * 19.0}]
        set b [expr {$side * 20.0}]
        rect metal4 [expr {min($a, $b)}] [expr {$yt - 0.4}] [expr {max($a, $b)}] [expr {$yc - 13.0}]
        set c [expr {$side * 11.0}]
        set d [expr {$side * 12.0}]
        rect metal3 [expr {min($c, $d)}] [expr {$yb - 0.4}] [expr {max($c, $d)}] [expr {$yc - 13.5}]
    }
    # via stacks onto the buses
    rect metal3 [expr {min($a, $b)}] [expr {$yt - 0.4}] [expr {max($a, $b)}] [expr {$yt + 0.4}]
    rect via3 [expr {min($a, $b) + 0.1}] [expr {$yt - 0.3}] [expr {max($a, $b) - 0.1}] [expr {$yt + 0.3}]
    rect via2 [expr {min($a, $b) + 0.1}] [expr {$yt - 0.3}] [expr {max($a, $b) - 0.1}] [expr {$yt + 0.3}]
    rect via2 [expr {min($c, $d) + 0.1}] [expr {$yb - 0.3}] [expr {max($c, $d) - 0.1}] [expr {$yb + 0.3}]
}

# port labels on metal in the top cell
foreach net {IN1 IN2 VG1 VG2 OUT1 OUT2 VC1 VC2} {
    box values -${bus_end}um [expr {$bus($net) - $bus_half}]um [expr {-$bus_end + 1.0}]um [expr {$bus($net) + $bus_half}]um
    label $net c metal2
}
rect metal1 [expr {-$ring_x - 0.3}] 30.0 [expr {-$ring_x + 0.3}] 31.0
label VSS c metal1

select top cell
file mkdir build/layout
gds write build/layout/mrc_core.gds
quit -noprompt
