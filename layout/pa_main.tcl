# DEVICE COUNTS
set fingers 200         ;# per stacked device
set finger_width 5
set cs_length 0.17      ;# XM1 only
set damping_units 3
set damping_length 0.78
set snubber_units 3
set snubber_length 1.29
set bypass_unit 27.33
set filter_unit 30

# nfet_01v8 finger pitch at l = 0.15 to 0.17 with shared contacts, as the generator draws it
set pitch 0.48
set half [expr {$fingers * $pitch / 2}]
set stack_pitch 16.6    ;# between device centres, for the 6.3 um deep n-well space
set east 52.0           ;# east end of the source and drain bars

drc off
snap internal
cellname create pa_main
load pa_main

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# STACK
# XM1 at the bottom. Each device sits in its own p-well and deep n-well.
set centres {}
for {set k 0} {$k < 4} {incr k} {
    lappend centres [expr {$k * $stack_pitch}]
}
lassign $centres y1 y2 y3 y4
foreach y $centres length [list $cs_length 0.15 0.15 0.15] {
    stacked_nfet $y $fingers $finger_width $pitch $east $length
}
set gate_west [expr {-$half - 1.95}]
set ring_x [expr {$half + 0.57}]
set well_tie_x [expr {$ring_x + 1.815}]

# SUBSTRATE TAP
# A strip between the stack and the Miller column.
set tap_x 52.8
foreach layer {psd li m1} {
    rect $layer $tap_x -6.0 [expr {$tap_x + 0.8}] [expr {$y4 + 5.4}]
}
rect psc [expr {$tap_x + 0.25}] -5.8 [expr {$tap_x + 0.55}] [expr {$y4 + 5.2}]
rect mcon [expr {$tap_x + 0.25}] -5.8 [expr {$tap_x + 0.55}] [expr {$y4 + 5.2}]

# WELL TIES
# Each p-well on its device's source, each deep n-well on its drain.
foreach y $centres {
    ring_tie $ring_x $y source
    ring_tie $well_tie_x $y drain
}

# STACK NODES
# Metal 4 sheets span the whole row between the drain bars of one device and the
# source bars of the next, so the stack current rises through the vias at each
# finger and never runs along a bar. n2 and n3 go on east over the tops of the
# Miller capacitors.
set sheet_west [expr {-$half - 0.25}]
set sheet_east 69.305
set cut_west [expr {-$half - 0.1}]
set cut_east [expr {$east - 0.1}]
proc bar_cuts {oy side} {
    global cut_west cut_east finger_width
    set top [expr {$finger_width / 2.0}]
    if {$side eq "drain"} {
        rect via3 $cut_west [expr {$oy + 0.35}] $cut_east [expr {$oy + $top - 0.15}]
    } else {
        rect via3 $cut_west [expr {$oy - $top + 0.15}] $cut_east [expr {$oy - 0.35}]
    }
}
set nodes {n1 n2 n3}
for {set k 0} {$k < 3} {incr k} {
    set low [lindex $centres $k]
    set high [lindex $centres [expr {$k + 1}]]
    set reach [expr {$k == 0 ? $east : $sheet_east}]
    rect m4 $sheet_west [expr {$low + 0.25}] $reach [expr {$high - 0.25}]
    bar_cuts $low drain
    bar_cuts $high source
    set middle [expr {($low + $high) / 2}]
    pin [lindex $nodes $k] m4 -2.0 [expr {$middle - 1.0}] 2.0 [expr {$middle + 1.0}]
}

# D over XM4's drain bars, and on over the tops of XCsnub and XCM4
rect m4 $sheet_west [expr {$y4 + 0.25}] $sheet_east [expr {$y4 + 7.0}]
bar_cuts $y4 drain
pin D m4 -40.0 [expr {$y4 + 3.5}] 30.0 [expr {$y4 + 6.5}]

# VSS below XM1, on metal 4 over the source bars and on a metal 3 slab that runs
# south to the bottom plates of the filter
rect m4 $sheet_west -6.0 $east -0.25
rect m3 $sheet_west -6.0 $east -0.2
bar_cuts $y1 source
rect via3 [expr {$sheet_west + 0.15}] -5.85 [expr {$east - 0.15}] -2.65
pin VSS m4 -40.0 -5.5 40.0 -3.0

# MILLER CAPACITORS
# Units unturned, so each bottom plate contact faces east, away from the sheet
# that reaches its top from the west. The capacitors share one east edge.
set miller_edge 69.5
set resistor_x 74.0
set mim_offset 0.73     ;# the generator's top plate sits this far west of the cell centre
proc east_cap {s y} {
    global miller_edge mim_offset
    set x [expr {$miller_edge - $s / 2 + $mim_offset}]
    device sky130_fd_pr__cap_mim_m3_1 $x $y 0 w $s l $s
    return $x
}
set miller {8.66 12.25 15.81}
set miller_y [list 24.9 41.5 59.5]
for {set k 0} {$k < 3} {incr k} {
    set s [lindex $miller $k]
    set cy [lindex $miller_y $k]
    set cx [east_cap $s $cy]
    set plate_east [expr {$cx + $s / 2 + 0.93}]

    # damping resistor from the bottom plate down to the node under the device
    set base [lindex $centres [expr {$k + 1}]]
    device sky130_fd_pr__res_high_po_1p41 $resistor_x $base 0 l 3.13
    set upper_low [expr {$base + 1.51}]
    set upper_high [expr {$base + 3.615}]
    via_stack m1 m3 [expr {$resistor_x - 0.655}] $upper_low [expr {$resistor_x + 0.655}] $upper_high
    rect m3 [expr {$plate_east - 1.0}] $upper_low [expr {$resistor_x + 0.655}] \
        [expr {max($upper_high, $cy - $s / 2 - 0.2)}]
    if {$cy - $s / 2 - 0.2 > $upper_high} {
        rect m3 [expr {$plate_east - 1.0}] $upper_low $plate_east [expr {$cy}]
    }
    set lower_high [expr {$base - 1.51}]
    rect m2 $east [expr {$base - 2.5}] [expr {$resistor_x + 0.655}] [expr {$base - 0.2}]
    rect via1 [expr {$resistor_x - 0.5}] [expr {$base - 2.35}] [expr {$resistor_x + 0.5}] [expr {$lower_high - 0.1}]
}

# SNUBBER
# The capacitor sits over XM4, turned so that its bottom plate contact faces north,
# and the resistor's three units above it run from the bottom plate to the frame.
set snub_s 12.25
set snub_x 42.0
set snub_y 60.7
device sky130_fd_pr__cap_mim_m3_1 $snub_x $snub_y 270 w $snub_s l $snub_s
set snub_top [expr {$snub_s / 2 - 0.195}]
rect m4 [expr {$snub_x - $snub_top}] [expr {$y4 + 0.25}] [expr {$snub_x + $snub_top}] [expr {$snub_y + $snub_s / 2 - 0.925}]
rect m4 $east [expr {$y4 + 0.25}] $sheet_east [expr {[lindex $miller_y 2] + 15.81 / 2 - 0.195}]

set snub_res_y 71.5
device sky130_fd_pr__res_high_po_5p73 $snub_x $snub_res_y 0 l $snubber_length nx $snubber_units
set snub_inner [expr {$snubber_length / 2 - 0.025}]
set snub_outer [expr {$snubber_length / 2 + 2.02}]
set snub_span [expr {$snubber_units * 6.21 / 2 - 0.47}]
rect m1 [expr {$snub_x - $snub_span}] [expr {$snub_res_y - $snub_outer}] [expr {$snub_x + $snub_span}] [expr {$snub_res_y - $snub_inner}]
rect m1 [expr {$snub_x - $snub_span}] [expr {$snub_res_y + $snub_inner}] [expr {$snub_x + $snub_span}] [expr {$snub_res_y + $snub_outer}]
via_stack m1 m3 [expr {$snub_x - 4.0}] [expr {$snub_res_y - $snub_outer}] [expr {$snub_x + 4.0}] [expr {$snub_res_y - $snub_inner}]
rect m3 [expr {$snub_x - 4.0}] [expr {$snub_y + $snub_s / 2}] [expr {$snub_x + 4.0}] [expr {$snub_res_y - $snub_inner}]

# GATE CAPACITORS
# Units turned so that each bottom plate contact faces south and the gate straps
# reach the tops from the east. XC2's two units sit side by side, their tops joined
# across the gap.
set column_a -67.1
set xc2 24.5
set column_b [expr {$column_a - $xc2 - 1.4}]
set xc2_y 9.0
device sky130_fd_pr__cap_mim_m3_1 $column_a $xc2_y 90 w $xc2 l $xc2
device sky130_fd_pr__cap_mim_m3_1 $column_b $xc2_y 90 w $xc2 l $xc2
rect m4 [expr {$column_b + $xc2 / 2 - 0.5}] 0.0 [expr {$column_a - $xc2 / 2 + 0.5}] 18.0
rect m3 [expr {$column_b + $xc2 / 2}] [expr {$xc2_y - $xc2 / 2 - 0.93}] [expr {$column_a - $xc2 / 2}] [expr {$xc2_y + $xc2 / 2 + 0.93}]
set gate_caps [list 16.58 $y3 14.1 50.4]
foreach {s cy} $gate_caps {
    device sky130_fd_pr__cap_mim_m3_1 $column_a $cy 90 w $s l $s
}

# bottom plates joined up the column, and down to the bypass plate
rect m3 [expr {$column_a - 8.0}] 20.0 [expr {$column_a + 8.0}] 25.0
rect m3 [expr {$column_b - $xc2 / 2 - 0.2}] -19.0 -60.0 -2.0

# gate straps: metal 2 west from the gate bar, up to metal 4 and into the top
set gate_tops [list g2 $y2 [expr {$column_a + $xc2 / 2 - 0.195}] \
                    g3 $y3 [expr {$column_a + 16.58 / 2 - 0.195}] \
                    g4 $y4 [expr {$column_a + 14.1 / 2 - 0.195}]]
foreach {name gy top_east} $gate_tops {
    rect m2 -52.5 [expr {$gy - 1.0}] $gate_west [expr {$gy + 1.0}]
    via_stack m2 m4 -52.5 [expr {$gy - 1.0}] -50.5 [expr {$gy + 1.0}]
    rect m4 [expr {$top_east - 1.0}] [expr {$gy - 1.0}] -50.5 [expr {$gy + 1.0}]
    pin $name m4 -55.0 [expr {$gy - 0.5}] -53.0 [expr {$gy + 0.5}]
}

# STACK GATE FEEDS
# Turned, heads east on the gate and west on the ladder tap.
set feeds [list \
    VGM2 sky130_fd_pr__res_high_po_5p73 2.24 -92.0 27.0 [expr {$column_b + $xc2 / 2 - 1.0}] [expr {$xc2_y + $xc2 / 2}] \
    VGM3 sky130_fd_pr__res_high_po_1p41 9.21 -89.0 36.0 [expr {$column_a - 16.58 / 2 + 1.0}] $y3 \
    VGM4 sky130_fd_pr__res_high_po_1p41 18.32 -89.76 50.4 [expr {$column_a - 14.1 / 2 + 1.0}] 50.4]
foreach {port type length fx fy reach_x reach_y} $feeds {
    device $type $fx $fy 90 l $length
    # head half width, and the head's inner and outer edges from the centre
    if {[string match *5p73 $type]} {
        lassign [list 2.845 [expr {$length / 2 - 0.025}] [expr {$length / 2 + 2.02}]] head inner outer
    } else {
        lassign [list 0.655 [expr {$length / 2 - 0.055}] [expr {$length / 2 + 2.05}]] head inner outer
    }
    via_stack m1 m4 [expr {$fx + $inner + 0.1}] [expr {$fy - $head}] [expr {$fx + $outer}] [expr {$fy + $head}]
    set low [expr {min($fy, $reach_y) - 0.6}]
    rect m4 [expr {$fx + $inner + 0.1}] $low [expr {max($fx + $outer, $reach_x)}] [expr {$low + 1.2}]
    rect m4 [expr {$fx + $inner + 0.1}] $low [expr {$fx + $outer}] [expr {max($fy, $reach_y) + 0.6}]
    pin $port m1 [expr {$fx - $outer}] [expr {$fy - $head}] [expr {$fx - $inner - 0.1}] [expr {$fy + $head}]
}

# CS GATE DAMPING
# Three units with heads north on G and south on BIAS.
set damping_x -49.2
set damping_y -10.0
device sky130_fd_pr__res_high_po_5p73 $damping_x $damping_y 0 l $damping_length nx $damping_units
set damping_inner [expr {$damping_length / 2 - 0.025}]
set damping_outer [expr {$damping_length / 2 + 2.02}]
set damping_span [expr {$damping_units * 6.21 / 2 - 0.47}]
rect m1 [expr {$damping_x - $damping_span}] [expr {$damping_y + $damping_inner}] [expr {$damping_x + $damping_span}] [expr {$damping_y + $damping_outer}]
rect m1 [expr {$damping_x - $damping_span}] [expr {$damping_y - $damping_outer}] [expr {$damping_x + $damping_span}] [expr {$damping_y - $damping_inner}]
rect m1 $gate_west [expr {$damping_y + $damping_inner}] [expr {-$half - 0.45}] -2.0
pin G m1 [expr {$damping_x - 3.0}] [expr {$damping_y + $damping_inner + 0.2}] [expr {$damping_x + 3.0}] [expr {$damping_y + $damping_outer - 0.2}]

# BIAS from the damping units east to the replica feed and down to the bypass tops
set bias_low [expr {$damping_y - $damping_outer}]
set bias_high [expr {$damping_y - $damping_inner}]
via_stack m1 m4 -56.0 $bias_low -53.0 $bias_high

# BYPASS AND FILTER
set bypass_x -70.0
set bypass_y -46.0
device sky130_fd_pr__cap_mim_m3_1 $bypass_x $bypass_y 0 w $bypass_unit l $bypass_unit nx 2 ny 2
set bypass_comb [mim_comb $bypass_x $bypass_y $bypass_unit 2 2]
rect m4 -56.0 [lindex $bypass_comb 1] -53.0 $bias_high
pin BIAS m4 -56.0 [expr {[lindex $bypass_comb 3] + 0.2}] -53.0 [expr {$bias_low - 0.2}]

set filter_x 28.52
set filter_y -48.6
device sky130_fd_pr__cap_mim_m3_1 $filter_x $filter_y 0 w $filter_unit l $filter_unit nx 4 ny 2
set filter_comb [mim_comb $filter_x $filter_y $filter_unit 4 2]

# bottom plates merged, each into one plate
set bypass_w [expr {2 * ($bypass_unit + 3.06) - 1.2}]
set bypass_h [expr {2 * ($bypass_unit + 1.6)}]
rect m3 [expr {$bypass_x - $bypass_w / 2}] [expr {$bypass_y - $bypass_h / 2 + 0.6}] \
    [expr {$bypass_x + $bypass_w / 2}] [expr {$bypass_y + $bypass_h / 2 - 0.6}]
set filter_w [expr {4 * ($filter_unit + 3.06) - 1.2}]
set filter_h [expr {2 * ($filter_unit + 1.6)}]
rect m3 [expr {$filter_x - $filter_w / 2}] [expr {$filter_y - $filter_h / 2 + 0.6}] \
    [expr {$filter_x + $filter_w / 2}] [expr {$filter_y + $filter_h / 2 - 0.6}]

# VSS slab from the stack down to the filter plate
rect m3 -25.0 [expr {$filter_y + $filter_h / 2 - 1.0}] $east -5.0

# REPLICA FEED
# Turned, head west on BIAS and east on VGM1, which drops to the filter tops.
set feed_x -32.0
set feed_y -11.0
set feed_length 3.2
device sky130_fd_pr__res_high_po_5p73 $feed_x $feed_y 90 l $feed_length
set feed_inner [expr {$feed_length / 2 - 0.025}]
set feed_outer [expr {$feed_length / 2 + 2.02}]
rect m1 [expr {$damping_x + $damping_span}] $bias_low [expr {$feed_x - $feed_inner}] $bias_high
via_stack m1 m4 [expr {$feed_x + $feed_inner}] -12.5 [expr {$feed_x + $feed_outer}] -9.5
rect m4 [expr {$feed_x + $feed_inner}] [lindex $filter_comb 1] [expr {$feed_x + $feed_outer}] -9.5
pin VGM1 m4 [expr {$feed_x + $feed_inner}] -12.5 [expr {$feed_x + $feed_outer}] -9.5

# VSS FRAME
set frame {-108.0 -81.5 96.0 76.5}
lassign $frame west_edge south_edge east_edge north_edge
tap_frame $west_edge $south_edge $east_edge $north_edge

# frame joins
rect m3 [expr {$west_edge - 0.5}] -10.0 [expr {$column_b - $xc2 / 2}] 10.0
rect m3 [expr {$west_edge - 0.5}] [expr {$bypass_y - 20.0}] [expr {$bypass_x - $bypass_w / 2 + 1.0}] [expr {$bypass_y + 20.0}]
rect m3 [expr {$filter_x + $filter_w / 2 - 1.0}] [expr {$filter_y - 20.0}] [expr {$east_edge + 0.5}] [expr {$filter_y + 20.0}]
rect m3 -30.0 [expr {$south_edge - 0.5}] 30.0 [expr {$filter_y - $filter_h / 2 + 1.0}]
rect m1 [expr {$snub_x - 4.0}] [expr {$snub_res_y + $snub_inner}] [expr {$snub_x + 4.0}] [expr {$north_edge + 0.5}]

# OUTPUT
select top cell
gds write pa_main.gds
quit -noprompt
