# DRAWING HELPERS
# Places are in um and snap to the 5 nm manufacturing grid.
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# VIAS
# Each centred on x y with its own enclosures.
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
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

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICES
# A generator call may change the edit cell, so device notes the window's cell
# first and loads it again afterwards. device_cell makes single fingers once
# each, before the top cell is opened, and place puts them down.
proc device {type x y orient args} {
    set parent [cellname list window]
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $parent
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

proc device_cell {device w l} {
    global device_cells
    set key "$device $w $l"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device \
            w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    }
    return $device_cells($key)
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# LABELS
proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

proc label_port {name layer x y} {
    pin $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# COMMON-CENTROID ORDER
# Half of each device's fingers spread evenly, that half mirrored about the
# center, and odd fingers in the middle in the order given.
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

# ROWS, BUSES AND RINGS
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

# Generator cell of a resistor named in the script's resistor array (w l).
proc resistor_cell {name} {
    global resistor resistor_cells
    if {![info exists resistor_cells($name)]} {
        lassign $resistor($name) w l
        set resistor_cells($name) [magic::gencell_makecell \
            sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] w $w l $l m 1 nx 1 guard 0]
    }
    return $resistor_cells($name)
}

# STACKS AND COMBS
# Metal from layer bottom up to layer top over one box, with a cut array on every
# level between, each cut area inset so that both metals enclose it.
proc via_stack {bottom top x1 y1 x2 y2} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set first [lsearch $metals $bottom]
    set last [lsearch $metals $top]
    for {set i $first} {$i <= $last} {incr i} {
        rect [lindex $metals $i] $x1 $y1 $x2 $y2
    }
    for {set i $first} {$i < $last} {incr i} {
        rect [lindex $cuts $i] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

# Metal 4 fingers over the top plates of an array of MIM units drawn unturned,
# joined by a bar above the array, clear of each unit's bottom plate contact on
# its east side. Returns the bar's box.
proc mim_comb {x y unit columns rows} {
    set pitch_x [expr {$unit + 3.06}]
    set width [expr {$columns * $pitch_x - 1.2}]
    set ceiling [expr {$y + $rows * ($unit + 1.6) / 2}]
    set left [expr {$x - $width / 2}]
    for {set c 0} {$c < $columns} {incr c} {
        set x1 [expr {$left + $c * $pitch_x + 0.395}]
        rect m4 $x1 [expr {$ceiling - 1.0}] [expr {$x1 + $unit - 0.39}] [expr {$ceiling + 1.4}]
    }
    set comb_east [expr {$left + ($columns - 1) * $pitch_x + $unit + 0.005}]
    rect m4 [expr {$left + 0.395}] [expr {$ceiling + 0.6}] $comb_east [expr {$ceiling + 2.0}]
    return [list [expr {$left + 0.395}] [expr {$ceiling + 0.6}] $comb_east [expr {$ceiling + 2.0}]]
}

# SUBSTRATE TAP FRAME
# A ring 1.5 um wide outside the box, carrying every metal up to 3, so that each
# VSS part inside joins it by the shortest way.
proc tap_frame {x1 y1 x2 y2} {
    set sides [list \
        [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] $y1 h] \
        [list [expr {$x1 - 1.5}] $y2 [expr {$x2 + 1.5}] [expr {$y2 + 1.5}] h] \
        [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] $x1 [expr {$y2 + 1.5}] v] \
        [list $x2 [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}] v]]
    foreach side $sides {
        lassign $side a1 b1 a2 b2 dir
        foreach layer {psd li m1 m2 m3} {
            rect $layer $a1 $b1 $a2 $b2
        }
        foreach {type o1 o2} {psc 0.15 0.45 via1 0.15 0.55 mcon 0.85 1.25 via2 0.85 1.35} {
            if {$dir eq "h"} {
                rect $type [expr {$a1 + 1.6}] [expr {$b1 + $o1}] [expr {$a2 - 1.6}] [expr {$b1 + $o2}]
            } else {
                rect $type [expr {$a1 + $o1}] [expr {$b1 + 0.2}] [expr {$a1 + $o2}] [expr {$b2 - 0.2}]
            }
        }
    }
}

# STACKED NFET
# One row of fingers at height oy in its own deep n-well. Drains on even strips
# (upper half), sources on odd ones (lower half), each on metal 2 and 3 bars that
# run east to x = east past the p-tap and deep n-well rings. The gate pads join
# on metal 1 and 2 above and below the row and on a bar at the west end. Returns
# the x of the p-tap ring and of the deep n-well's edge, east of the row. The
# generator keeps the finger pitch from l = 0.15 up to 0.17.
proc stacked_nfet {oy fingers finger_width pitch east {length 0.15}} {
    set half [expr {$fingers * $pitch / 2}]
    device sky130_fd_pr__nfet_01v8 0 $oy 0 w $finger_width l $length nf $fingers m 1

    set top [expr {$finger_width / 2.0}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {-$half + $j * $pitch}]
        if {$j % 2 == 0} {
            set low 0.3
            set high [expr {$top - 0.1}]
        } else {
            set low [expr {0.1 - $top}]
            set high -0.3
        }
        rect m1 [expr {$x - 0.13}] [expr {$oy + $low - 0.06}] [expr {$x + 0.13}] [expr {$oy + $high + 0.06}]
        rect via1 [expr {$x - 0.13}] [expr {$oy + $low}] [expr {$x + 0.13}] [expr {$oy + $high}]
        rect via2 [expr {$x - 0.14}] [expr {$oy - $high}] [expr {$x + 0.14}] [expr {$oy - $low}]
    }
    foreach layer {m2 m3} {
        rect $layer [expr {-$half - 0.25}] [expr {$oy + 0.2}] $east [expr {$oy + $top}]
        rect $layer [expr {-$half - 0.25}] [expr {$oy - $top}] $east [expr {$oy - 0.2}]
    }

    set gate_top [expr {$top + 1.5}]
    set west [expr {-$half - 1.95}]
    set last_pad [expr {$half - 0.095}]
    foreach layer {m1 m2} {
        rect $layer $west [expr {$oy + $top + 0.16}] $last_pad [expr {$oy + $gate_top}]
        rect $layer $west [expr {$oy - $gate_top}] $last_pad [expr {$oy - $top - 0.16}]
        rect $layer $west [expr {$oy - $gate_top}] [expr {-$half - 0.45}] [expr {$oy + $gate_top}]
    }
    rect via1 [expr {$west + 0.05}] [expr {$oy + $top + 0.2}] [expr {$last_pad - 0.05}] [expr {$oy + $gate_top - 0.05}]
    rect via1 [expr {$west + 0.05}] [expr {$oy - $gate_top + 0.05}] [expr {$last_pad - 0.05}] [expr {$oy - $top - 0.2}]
    rect via1 [expr {$west + 0.05}] [expr {$oy - $gate_top + 0.05}] [expr {-$half - 0.5}] [expr {$oy + $gate_top - 0.05}]

    set ring_x [expr {$half + 0.57}]
    set ring_y [expr {$top + 0.785}]
    set dnw_x [expr {$ring_x + 0.085 + 1.7}]
    set dnw_y [expr {$ring_y + 0.085 + 1.7}]
    box values [format %.3fum [expr {-$dnw_x}]] [format %.3fum [expr {$oy - $dnw_y}]] \
        [format %.3fum $dnw_x] [format %.3fum [expr {$oy + $dnw_y}]]
    sky130::deep_nwell_draw
    return [list $ring_x $dnw_x]
}

# RING TIE
# Ties a ring where a stacked row's bars cross it, on metal 1 to the bar of
# one half (drain or source).
proc ring_tie {x oy side} {
    global finger_width
    set top [expr {$finger_width / 2.0}]
    if {$side eq "drain"} {
        set y1 [expr {$oy + 0.3}]
        set y2 [expr {$oy + $top - 0.1}]
    } else {
        set y1 [expr {$oy - $top + 0.1}]
        set y2 [expr {$oy - 0.3}]
    }
    rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.66}] [expr {$y2 + 0.06}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect via1 [expr {$x + 0.25}] $y1 [expr {$x + 0.6}] $y2
}

# ROW OF SINGLE FINGERS
# Each finger is {type left right gate}, or {gap width}. Source and drain straps
# rise on metal 1 to metal 2 buses above the row, and a narrow finger's two
# straps on one net are bridged where they land. A run of fingers on one gate
# shares a metal 1 bar under the row, tapped on metal 3 to its gate's bus, which
# lies above the row or, for the nets in below, under it. Fingers line up at the
# bottom, or with align top at the top so that narrow ones keep short straps. A
# gap carries its width, 0.6 um if none is given. Returns the bus heights, and
# leaves in row_span where each net's straps and taps land.
proc draw_row {x0 yb fingers buses {below {}} {align bottom}} {
    global finger gate_offset contact_drop bus_pitch row_extent row_span
    array unset row_span

    set top 0
    foreach f $fingers {
        if {[lindex $f 0] eq "gap"} continue
        set top [expr {max($top, [lindex $finger([lindex $f 0]) 1])}]
    }
    set i 0
    foreach net $buses {
        set y($net) [expr {$yb + $top + 1.0 + $i * $bus_pitch}]
        incr i
    }
    set i 0
    foreach net $below {
        set y($net) [expr {$yb - 1.425 - $i * $bus_pitch}]
        incr i
    }

    set x $x0
    set segments {}
    set segment {}
    foreach f $fingers {
        if {[lindex $f 0] eq "gap"} {
            set x [expr {$x + ([llength $f] > 1 ? [lindex $f 1] : 0.6)}]
            if {[llength $segment]} { lappend segments $segment }
            set segment {}
            continue
        }
        lassign $f type left right gate
        lassign $finger($type) device w l pitch
        set kind [string range $device 0 3]
        set xc [expr {$x + $pitch / 2.0}]
        set x [expr {$x + $pitch}]
        set bottom [expr {$align eq "top" ? $yb + $top - $w : $yb}]
        place [device_cell $device $w $l] $xc [expr {$bottom + $w / 2.0 - $gate_offset($kind)}]

        set strip [expr {$l / 2.0 + 0.145}]
        foreach sx [list [expr {$xc - $strip}] [expr {$xc + $strip}]] net [list $left $right] {
            rect m1 [expr {$sx - 0.115}] [expr {$bottom + $w - 0.1}] [expr {$sx + 0.115}] $y($net)
            via1 $sx $y($net)
            lappend row_span($net) $sx
        }
        if {$left eq $right} {
            rect m1 [expr {$xc - $strip}] [expr {$y($left) - 0.16}] [expr {$xc + $strip}] [expr {$y($left) + 0.16}]
        }

        set contact_y [expr {$bottom - $contact_drop($kind)}]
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
        set low [expr {min($tap_y, $y($gate))}]
        set high [expr {max($tap_y, $y($gate))}]
        rect m3 [expr {$tap - 0.2}] [expr {$low - 0.2}] [expr {$tap + 0.2}] [expr {$high + 0.2}]
        via2 $tap $y($gate)
        lappend row_span($gate) $tap
    }

    set row_bottom [expr {[llength $below] ? $y([lindex $below end]) - 0.25 : $yb - 1.0}]
    set row_extent [list $x0 $row_bottom $x [expr {$y([lindex $buses end]) + 0.25}]]
    return [array get y]
}
