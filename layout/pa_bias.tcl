# FINGER COUNTS
set reference_fingers 5
set transfer_fingers 2
set lin_sink_fingers 20
set pmos_diode_fingers 2
set main_mirror_fingers 24
set driver_mirror_fingers 50
set pmos_rows 2                 ;# rows of the pfet array, each with its own dummies
set switch_fingers 8            ;# each switch, w 5 a finger
set main_replica_fingers 4
set driver_replica_fingers 4
set main_base_fingers 3
set driver_base_fingers 1
set lin_replica_fingers 20

# FINGER TYPES
# kind w l pitch
set finger(nmirror) {nfet 10 2 3.0}
set finger(pmirror) {pfet 4 1 2.0}
set finger(ncs) {nfet 5 0.15 1.1}
set finger(nclamp) {nfet 1 0.15 1.1}
set finger(pswitch) {pfet 5 0.15 1.1}
set finger(plinear) {pfet 5 0.5 1.5}

# LADDER RESISTORS
# w l
set resistor(main1) {1.41 18.60}
set resistor(main2) {1.41 18.66}
set resistor(main3) {1.41 18.66}
set resistor(main4) {5.73 4.38}
set resistor(driver1) {1.41 24.77}
set resistor(driver2) {5.73 4.78}

# The generator puts the gate center this far above the cell origin, and the
# center of the bottom gate contact this far below the gate.
set gate_offset(nfet) 0.155
set gate_offset(pfet) 0.18
set contact_drop(nfet) 0.275
set contact_drop(pfet) 0.32

set bus_pitch 0.9
set riser_pitch 1.0

# GEOMETRY HELPERS
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc device_cell {kind w l} {
    global device_cells
    set key "$kind $w $l"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    }
    return $device_cells($key)
}

proc label_port {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

proc jumper {a a_end b b_end name} {
    global resistor_x ends
    set y [lindex $ends($a) $a_end]
    rect m1 $resistor_x($a) [expr {$y - 0.3}] $resistor_x($b) [expr {$y + 0.3}]
    label_port $name m1 [expr {($resistor_x($a) + $resistor_x($b)) / 2.0}] $y
}

# COMMON-CENTROID ORDER
# Spread half of each device's fingers evenly, mirror that half about the
# center, and put odd fingers in the middle.
proc interleave {counts} {
    set total 0
    foreach {name count} $counts {
        incr total [expr {$count / 2}]
        set placed($name) 0
    }
    set half {}
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        foreach {name count} $counts {
            set lag [expr {double($k) * ($count / 2) / $total - $placed($name)}]
            if {$best eq "" || $lag > $best_lag + 1e-9} {
                set best $name
                set best_lag $lag
            }
        }
        lappend half $best
        incr placed($best)
    }
    set middle {}
    foreach {name count} $counts {
        if {$count % 2} { lappend middle $name }
    }
    return [concat [lreverse $half] $middle $half]
}

# ROW OF SINGLE FINGERS
# Every finger has its gate contact below and its source and drain straps
# going up to the row's buses. Each run of fingers on one gate net shares a
# metal-1 bar with one tap up to that net's bus on metal 3.
proc draw_row {x0 yb fingers buses} {
    global finger gate_offset contact_drop bus_pitch bus_level row_extent

    set top 0
    foreach f $fingers {
        if {$f eq "gap"} continue
        lassign $finger([lindex $f 0]) kind w
        set top [expr {max($top, $w)}]
    }
    set i 0
    foreach net $buses {
        set y($net) [expr {$yb + $top + 1.0 + $i * $bus_pitch}]
        incr i
    }

    set x $x0
    set segments {}
    set segment {}
    foreach f $fingers {
        if {$f eq "gap"} {
            set x [expr {$x + 0.6}]
            if {[llength $segment]} { lappend segments $segment }
            set segment {}
            continue
        }
        lassign $f type left right gate
        lassign $finger($type) kind w l pitch
        set xc [expr {$x + $pitch / 2.0}]
        set x [expr {$x + $pitch}]
        place [device_cell $kind $w $l] $xc [expr {$yb + $w / 2.0 - $gate_offset($kind)}]

        set strip [expr {$l / 2.0 + 0.145}]
        foreach sx [list [expr {$xc - $strip}] [expr {$xc + $strip}]] net [list $left $right] {
            rect m1 [expr {$sx - 0.115}] [expr {$yb + $w - 0.1}] [expr {$sx + 0.115}] $y($net)
            via1 $sx $y($net)
        }

        set contact_y [expr {$yb - $contact_drop($kind)}]
        set half_pad [expr {max($l / 2.0 - 0.02, 0.145)}]
        if {[llength $segment] && [lindex $segment 0] ne $gate} {
            lappend segments $segment
            set segment {}
        }
        if {![llength $segment]} { set segment [list $gate $contact_y] }
        lappend segment [list $xc $half_pad]
    }
    if {[llength $segment]} { lappend segments $segment }

    foreach segment $segments {
        set gate [lindex $segment 0]
        set contact_y [lindex $segment 1]
        set members [lrange $segment 2 end]
        lassign [lindex $members 0] first first_pad
        lassign [lindex $members end] last last_pad
        rect m1 [expr {$first - $first_pad - 0.2}] [expr {$contact_y - 0.45}] \
            [expr {$last + $last_pad + 0.2}] [expr {$contact_y + 0.115}]
        set tap [lindex $members [expr {[llength $members] / 2}] 0]
        set tap_y [expr {$contact_y - 0.25}]
        via1 $tap $tap_y
        via2 $tap $tap_y
        rect m3 [expr {$tap - 0.2}] [expr {$tap_y - 0.2}] [expr {$tap + 0.2}] [expr {$y($gate) + 0.2}]
        via2 $tap $y($gate)
    }

    foreach net $buses {
        lappend bus_level($net) $y($net)
    }
    set row_extent [list $x0 [expr {$yb - 1.0}] $x [expr {$y([lindex $buses end]) + 0.25}]]
    return [array get y]
}

proc draw_buses {levels x1 x2} {
    foreach {net y} $levels {
        rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
}

proc draw_ring {x1 y1 x2 y2 diff contact} {
    box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
        [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
    tech unlock *
    sky130::guard_ring [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]] \
        [dict merge $sky130::ruleset [list plus_diff_type $diff plus_contact_type $contact \
        full_metal 1 glc 1 grc 1 gtc 1 gbc 1 viagl 0 viagr 0 viagt 0 viagb 0]]
    tech revert
}

proc resistor_cell {name} {
    global resistor resistor_cells
    if {![info exists resistor_cells($name)]} {
        lassign $resistor($name) w l
        set resistor_cells($name) [magic::gencell_makecell \
            sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] w $w l $l m 1 nx 1 guard 0]
    }
    return $resistor_cells($name)
}

# A strip across a ring ends on the ring's own contacts without covering them.
proc tap_strip {x1 x2 y diff contact} {
    set x1 [expr {$x1 + 0.085}]
    set x2 [expr {$x2 - 0.085}]
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
}

proc draw_resistor {name x y_bottom} {
    global resistor
    lassign $resistor($name) w l
    set cell [resistor_cell $name]
    set yc [expr {$y_bottom + $l / 2.0 + 1.0}]
    place $cell $x $yc
    return [list [expr {$yc - $l / 2.0 - 1.0}] [expr {$yc + $l / 2.0 + 1.0}] [expr {$w / 2.0}]]
}

# BUILD
# The generators make their cells before the top cell is opened, because
# making one changes the edit cell.
foreach type [array names finger] { device_cell {*}[lrange $finger($type) 0 2] }
foreach name [array names resistor] { resistor_cell $name }
load pa_bias
# Quiet nets keep the two CS gate bias nets, and the two mirror legs, apart.
set risers {IREF pmos_gate VLIN VSS VGM1 main_leg VDD driver_leg VGD1 PD}
foreach net $risers { set riser($net) [expr {0.5 + [lsearch $risers $net] * $riser_pitch}] }
set margin [expr {[llength $risers] * $riser_pitch}]
set ring_x [expr {$margin + 1.0}]
set row_x [expr {$ring_x + 1.5}]

# NMOS MIRROR ROW
set nfet_order [interleave [list IREF $reference_fingers pmos_gate $transfer_fingers VLIN $lin_sink_fingers]]
set fingers [list {nmirror VSS VSS VSS}]
foreach drain $nfet_order { lappend fingers [list nmirror $drain VSS IREF] }
lappend fingers {nmirror VSS VSS VSS}
set levels [draw_row $row_x 2.0 $fingers {VSS IREF pmos_gate VLIN}]
draw_buses $levels 0 [lindex $row_extent 2]
set nmirror_extent $row_extent

# CS REPLICAS, LADDER BASES AND CLAMPS
set fingers {}
foreach {count drain} [list $main_replica_fingers VGM1 $driver_replica_fingers VGD1 \
        $main_base_fingers main_base $driver_base_fingers driver_base] {
    for {set i 0} {$i < $count} {incr i} { lappend fingers [list ncs $drain VSS $drain] }
    lappend fingers gap
}
lappend fingers {nclamp VGM1 VSS PD} {nclamp VGD1 VSS PD}
set y_small [expr {[lindex $nmirror_extent 3] + 2.5}]
set levels [draw_row $row_x $y_small $fingers {VGM1 VSS VGD1 PD main_base driver_base}]
set small_extent $row_extent
array set small_bus $levels

# LADDERS
set x [expr {[lindex $small_extent 2] + 3.0}]
foreach name {main1 main2 main3 main4 driver1 driver2} {
    set half_width [expr {[lindex $resistor($name) 0] / 2.0}]
    set x [expr {$x + $half_width}]
    set resistor_x($name) $x
    set x [expr {$x + $half_width + 2.5}]
}
set y_ladder [expr {[lindex $nmirror_extent 3] + 3.5}]
foreach name {main1 main2 main3 driver1} {
    set ends($name) [draw_resistor $name $resistor_x($name) $y_ladder]
}
set main_top [lindex $ends(main3) 1]
set ends(main4) [draw_resistor main4 $resistor_x(main4) [expr {$main_top - [lindex $resistor(main4) 1] - 2.0}]]
set driver_top [lindex $ends(driver1) 1]
set ends(driver2) [draw_resistor driver2 $resistor_x(driver2) [expr {$driver_top - [lindex $resistor(driver2) 1] - 2.0}]]
set ladder_right [expr {$x - 2.5}]
set ladder_top $driver_top

jumper main1 1 main2 1 VGM2
jumper main2 0 main3 0 VGM3
jumper main3 1 main4 1 VGM4
jumper driver1 1 driver2 1 VGDC
set vddpa_y [lindex $ends(main4) 0]
rect m1 [expr {$resistor_x(main4) - 0.5}] [expr {$vddpa_y - 0.3}] [expr {$resistor_x(main4) + 0.5}] [expr {$vddpa_y + 0.3}]
label_port VDDPA m1 $resistor_x(main4) $vddpa_y

# Ladder bottoms reach their base devices on the two top buses of the small row.
draw_buses [list VSS $small_bus(VSS) PD $small_bus(PD) VGM1 $small_bus(VGM1) VGD1 $small_bus(VGD1)] 0 [lindex $small_extent 2]
foreach {net name} {main_base main1 driver_base driver1} {
    set x $resistor_x($name)
    set y_end [lindex $ends($name) 0]
    draw_buses [list $net $small_bus($net)] [lindex $small_extent 0] [expr {$x + 0.25}]
    rect m2 [expr {$x - 0.25}] $y_end [expr {$x + 0.25}] $small_bus($net)
    via1 $x $y_end
}

# SUBSTRATE RING
set block_top [expr {max([lindex $small_extent 3], $ladder_top + 1.0) + 1.5}]
set block_right [expr {max([lindex $nmirror_extent 2], $ladder_right) + 1.5}]
draw_ring $ring_x 0.0 $block_right $block_top psd psc
tap_strip $ring_x $block_right [expr {[lindex $nmirror_extent 3] + 1.0}] psd psc
foreach y $bus_level(VSS) {
    mcon $ring_x $y
    via1 $ring_x $y
}

# PMOS SWITCHES AND LINEARIZER REPLICA
set nwell_bottom [expr {$block_top + 2.0}]
set ring_bottom [expr {$nwell_bottom + 1.0}]
set fingers {}
for {set i 0} {$i < $switch_fingers} {incr i} { lappend fingers {pswitch main_leg VGM1 PD} }
for {set i 0} {$i < $switch_fingers} {incr i} { lappend fingers {pswitch driver_leg VGD1 PD} }
lappend fingers gap
for {set i 0} {$i < $lin_replica_fingers} {incr i} { lappend fingers {plinear VLIN VDD VLIN} }
set levels [draw_row $row_x [expr {$ring_bottom + 2.0}] $fingers {VGM1 main_leg VDD driver_leg VGD1 PD VLIN}]
array set switch_bus $levels
set switch_extent $row_extent

# VDD reaches the driver ladder head on metal 3.
set head_x $resistor_x(driver2)
set head_y [lindex $ends(driver2) 0]
draw_buses $levels 0 [expr {max([lindex $switch_extent 2], $head_x + 0.3)}]
via1 $head_x $head_y
via2 $head_x $head_y
rect m3 [expr {$head_x - 0.2}] [expr {$head_y - 0.2}] [expr {$head_x + 0.2}] [expr {$switch_bus(VDD) + 0.2}]
via2 $head_x $switch_bus(VDD)

# PMOS MIRROR ROWS
set pfet_order [interleave [list pmos_gate $pmos_diode_fingers main_leg $main_mirror_fingers \
    driver_leg $driver_mirror_fingers]]
set per_row [expr {int(ceil(double([llength $pfet_order]) / $pmos_rows))}]
set y_row [expr {[lindex $switch_extent 3] + 2.3}]
set well_strips [list [expr {[lindex $switch_extent 3] + 0.8}]]
set pmirror_right 0
for {set row 0} {$row < $pmos_rows} {incr row} {
    set fingers [list {pmirror VDD VDD VDD}]
    foreach drain [lrange $pfet_order [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]] {
        lappend fingers [list pmirror $drain VDD pmos_gate]
    }
    lappend fingers {pmirror VDD VDD VDD}
    set levels [draw_row $row_x $y_row $fingers {main_leg VDD driver_leg pmos_gate}]
    draw_buses $levels 0 [lindex $row_extent 2]
    set pmirror_right [expr {max($pmirror_right, [lindex $row_extent 2])}]
    lappend well_strips [expr {[lindex $row_extent 3] + 0.8}]
    set y_row [expr {[lindex $row_extent 3] + 2.3}]
}
set well_strips [lrange $well_strips 0 end-1]

# N-WELL AND ITS RING
set well_top [expr {$y_row - 0.8}]
set well_right [expr {max($pmirror_right, [lindex $switch_extent 2], $head_x + 1.0) + 1.5}]
draw_ring $ring_x $ring_bottom $well_right $well_top nsd nsc
foreach y $well_strips { tap_strip $ring_x $well_right $y nsd nsc }
rect nwell [expr {$ring_x - 1.0}] $nwell_bottom [expr {$well_right + 1.0}] [expr {$well_top + 1.0}]
foreach y $bus_level(VDD) {
    mcon $ring_x $y
    via1 $ring_x $y
}

# RISERS
foreach net $risers {
    set x $riser($net)
    set levels [lsort -real $bus_level($net)]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $levels 0] - 0.2}] [expr {$x + 0.2}] [expr {max([lindex $levels end], [lindex $levels 0] + 1.0) + 0.2}]
    foreach y $levels { via2 $x $y }
}

# PORTS
foreach net {IREF PD VDD VSS VGD1 VGM1 VLIN} {
    label_port $net m3 $riser($net) [lindex [lsort -real $bus_level($net)] 0]
}

# OUTPUT
gds write pa_bias.gds
quit -noprompt
