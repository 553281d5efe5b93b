source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ROW HELPERS
proc span {net} {
    global row_span
    set xs [lsort -real $row_span($net)]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# A resistor lying east to west, centred on x. Returns its two head centres.
proc draw_resistor {name x y} {
    global resistor
    set l [lindex $resistor($name) 1]
    place [resistor_cell $name] $x $y 90
    return [list [expr {$x - $l / 2.0 - 1.0}] [expr {$x + $l / 2.0 + 1.0}]]
}

# FINGER COUNTS
set detector_fingers 42
set return_fingers 14           ;# the boost mirror's ratio

# FINGER TYPES
# device w l pitch
set finger(detector) {nfet_01v8 2 0.15 1.1}
set finger(reference) {nfet_01v8 0.5 0.15 1.1}
set finger(keep) {nfet_01v8 4 2 3.0}
set finger(enable) {nfet_01v8 1 0.15 1.1}
set finger(mirror) {pfet_01v8 1 0.35 1.35}

# RESISTOR SIZES
# w l
set resistor(offset) {0.69 70}
set resistor(bias) {0.35 55}

set coupling_size 22.8

# The generator puts the gate center this far above the cell origin, and the
# center of the gate contact this far below the gate.
set gate_offset(nfet) 0.155
set gate_offset(pfet) 0.18
set contact_drop(nfet) 0.275
set contact_drop(pfet) 0.32

set bus_pitch 0.9
set riser_pitch 1.0

# BUILD
# The generators make their cells before the top cell is opened, because
# making one changes the edit cell.
drc off
snap internal
foreach type [array names finger] { device_cell {*}[lrange $finger($type) 0 2] }
foreach name [array names resistor] { resistor_cell $name }
set coupling_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $coupling_size l $coupling_size]
cellname create pa_envbias
load pa_envbias

set risers {IREF IDET threshold VSS BOOST VDD}
foreach net $risers {
    set riser($net) [expr {0.5 + [lsearch $risers $net] * $riser_pitch}]
    set bus_level($net) {}
}
set ring_x [expr {[llength $risers] * $riser_pitch + 1.0}]
set row_x [expr {$ring_x + 1.5}]

# RESISTORS
# Both lie under the detector row with their threshold heads at the west end,
# joined there and taken to the riser. XRoffset's IDET head returns west on
# metal 2 over its own body.
set offset_y 2.5
set bias_y 4.5
set offset_x [expr {$row_x + 2.5 + [lindex $resistor(offset) 1] / 2.0}]
set bias_x [expr {$row_x + 2.5 + [lindex $resistor(bias) 1] / 2.0}]
lassign [draw_resistor offset $offset_x $offset_y] offset_west offset_east
lassign [draw_resistor bias $bias_x $bias_y] bias_west bias_east
rect m1 [expr {$offset_west - 0.3}] [expr {$offset_y - 0.3}] [expr {$offset_west + 0.3}] [expr {$bias_y + 0.3}]
via1 $bias_west $bias_y
rect m2 0 [expr {$bias_y - 0.25}] $bias_west [expr {$bias_y + 0.25}]
lappend bus_level(threshold) $bias_y
via1 $offset_east $offset_y
rect m2 0 [expr {$offset_y - 0.25}] $offset_east [expr {$offset_y + 0.25}]
lappend bus_level(IDET) $offset_y

# DETECTOR ROW
# Detector and idle copy fingers go in pairs, detector first and idle first in
# turn, and the row's two halves mirror each other about the center, where the
# cascode's two fingers sit between the idle cascode's. A dummy closes each end.
# Pairs halve the edges where a detector gate meets an idle gate, and the
# detector's gate bus lies under the row with the idle copy's above it, so the
# carrier on the detector gate runs beside the threshold net as little as it
# can. The cascodes are drawn at the detector's width so that every drain strap
# stays short, because the detector's drain capacitance damps the drain swing
# that helps it rectify.
set half {}
for {set k 0} {$k < $detector_fingers / 2} {incr k} {
    lappend half {*}[expr {$k % 2 ? {idle detector} : {detector idle}}]
}
array set member {
    detector {detector detector_drain VSS detector_gate}
    idle {detector idle_drain VSS threshold}
    cascode {detector mirror detector_drain IDET}
    idle_cascode {detector idle_mirror idle_drain IDET}
}
set fingers [list {detector VSS VSS VSS}]
foreach name [concat [lreverse $half] idle_cascode cascode cascode idle_cascode $half] {
    lappend fingers $member($name)
}
lappend fingers {detector VSS VSS VSS}
set detector_yb 8.0
array set detector_bus [draw_row $row_x $detector_yb $fingers \
    {detector_drain VSS threshold idle_drain IDET idle_mirror mirror} detector_gate]
set detector_extent $row_extent
foreach net {threshold VSS IDET} {
    draw_buses [list $net $detector_bus($net)] 0 [expr {[lindex [span $net] 1] + 0.3}]
    lappend bus_level($net) $detector_bus($net)
}
foreach net {idle_drain detector_drain} {
    lassign [span $net] west east
    draw_buses [list $net $detector_bus($net)] [expr {$west - 0.3}] [expr {$east + 0.3}]
}
# Labelled so that the bias bench can step the detector's current at its drain.
lassign [span detector_drain] west east
pin detector_drain m2 [expr {$west - 0.3}] [expr {$detector_bus(detector_drain) - 0.1}] \
    [expr {$west - 0.1}] [expr {$detector_bus(detector_drain) + 0.1}]

# The mirror node and the idle mirror's climb straight up from the cascode
# drains on metal 4, to keep the mirror's pole fast. They land on the gate taps
# of the boost diode and the idle mirror's output in the row above.
lassign [span mirror] west east
set mirror_x [expr {($west + $east) / 2.0}]
set idle_x [expr {$mirror_x + [lindex $finger(mirror) 3]}]
foreach {net x} [list mirror $mirror_x idle_mirror $idle_x] {
    lassign [span $net] west east
    draw_buses [list $net $detector_bus($net)] [expr {$west - 0.3}] [expr {$east + 0.3}]
    via2 $x $detector_bus($net)
    via3 $x $detector_bus($net)
}

# XRbias's east head rises to the detector gate's bus.
set gate_y $detector_bus(detector_gate)
set gate_west [lindex [span detector_gate] 0]
via1 $bias_east $bias_y
rect m2 [expr {$bias_east - 0.25}] $bias_y [expr {$bias_east + 0.25}] $gate_y

# MIRROR AND RETURN ROW
# Xreturn's fourteen fingers sit seven each side of Xkeep, and the enables
# likewise, each group between dummies.
set fingers [list {keep VSS VSS VSS}]
foreach name [interleave [list return $return_fingers keep 1]] {
    lappend fingers [expr {$name eq "keep" ? {keep keep VSS IREF} : {keep return VSS IREF}}]
}
lappend fingers {keep VSS VSS VSS} {gap 0.6} {enable VSS VSS VSS}
foreach name [interleave [list return $return_fingers keep 1]] {
    lappend fingers [expr {$name eq "keep" ? {enable mirror keep IDET} : {enable BOOST return IDET}}]
}
lappend fingers {enable VSS VSS VSS} {gap 1.2} {reference threshold VSS IDET}
set return_yb [expr {[lindex $detector_extent 3] + 2.0}]
array set return_bus [draw_row $row_x $return_yb $fingers \
    {VSS keep return BOOST IREF IDET threshold mirror}]
set return_extent $row_extent
foreach net {VSS BOOST IREF IDET threshold} {
    draw_buses [list $net $return_bus($net)] 0 [expr {[lindex [span $net] 1] + 0.3}]
    lappend bus_level($net) $return_bus($net)
}
foreach net {keep return} {
    lassign [span $net] west east
    draw_buses [list $net $return_bus($net)] [expr {$west - 0.3}] [expr {$east + 0.3}]
}
# Xkeep_enable's drain reaches the mirror node's climb on the row's top bus.
set enable_x [lindex [span mirror] 0]
draw_buses [list mirror $return_bus(mirror)] [expr {min($mirror_x, $enable_x) - 0.3}] \
    [expr {max($mirror_x, $enable_x) + 0.3}]
via2 $mirror_x $return_bus(mirror)
via3 $mirror_x $return_bus(mirror)

# SUBSTRATE RING
set block_right [expr {[lindex $detector_extent 2] + 1.5}]
set block_top [expr {[lindex $return_extent 3] + 1.5}]
draw_ring $ring_x 0.0 $block_right $block_top psd psc
foreach y $bus_level(VSS) {
    mcon $ring_x $y
    via1 $ring_x $y
}

# DETECTOR GATE AND COUPLING CAPACITOR
# The capacitor sits east of the ring with its top plate on the detector gate,
# so the bottom plate's substrate capacitance loads SENSE and not the gate. A
# metal 4 tab takes the top plate west past the bottom plate to the gate bus.
set plate_half [expr {$coupling_size / 2.0}]
set coupling_x [expr {$block_right + 3.5 + $plate_half + 0.93}]
set coupling_y [expr {$gate_y + $plate_half - 1.0}]
place $coupling_cell $coupling_x $coupling_y
set plate_west [expr {$coupling_x - $plate_half - 0.93}]
set landing [expr {$plate_west - 1.6}]
draw_buses [list detector_gate $gate_y] [expr {$gate_west - 0.3}] $landing
via2 $landing $gate_y
via3 $landing $gate_y
rect m4 [expr {$landing - 0.2}] [expr {$gate_y - 0.3}] [expr {$coupling_x - $plate_half}] [expr {$gate_y + 0.3}]
set x [expr {$coupling_x + $plate_half}]
pin SENSE m3 $x [expr {$coupling_y - 0.1}] [expr {$x + 0.2}] [expr {$coupling_y + 0.1}]

# BOOST MIRROR ROW
# The two diodes and the idle mirror's output sit at the center, the boost
# diode in the middle over the cascode, with Xmirror_out's fourteen fingers
# seven each side.
set nwell_bottom [expr {$block_top + 2.0}]
set ring_bottom [expr {$nwell_bottom + 1.0}]
array set member {
    out {mirror BOOST VDD mirror}
    mirror_diode {mirror mirror VDD mirror}
    idle_diode {mirror idle_mirror VDD idle_mirror}
    idle_out {mirror mirror VDD idle_mirror}
}
set fingers [list {mirror VDD VDD VDD}]
foreach name [interleave [list out $return_fingers idle_diode 1 mirror_diode 1 idle_out 1]] {
    lappend fingers $member($name)
}
lappend fingers {mirror VDD VDD VDD}
set pitch [lindex $finger(mirror) 3]
set mirror_row_x [expr {$mirror_x - ([llength $fingers] - 1) / 2 * $pitch - $pitch / 2.0}]
array set mirror_bus [draw_row $mirror_row_x [expr {$ring_bottom + 2.0}] $fingers \
    {BOOST VDD idle_mirror mirror}]
set mirror_extent $row_extent
foreach net {BOOST VDD} {
    draw_buses [list $net $mirror_bus($net)] 0 [expr {[lindex [span $net] 1] + 0.3}]
    lappend bus_level($net) $mirror_bus($net)
}
foreach {net x} [list mirror $mirror_x idle_mirror $idle_x] {
    lassign [span $net] west east
    draw_buses [list $net $mirror_bus($net)] [expr {min($west, $x) - 0.3}] [expr {max($east, $x) + 0.3}]
    via2 $x $mirror_bus($net)
    via3 $x $mirror_bus($net)
    rect m4 [expr {$x - 0.2}] $detector_bus($net) [expr {$x + 0.2}] $mirror_bus($net)
}

# N-WELL AND ITS RING
set well_left [expr {$mirror_row_x - 1.5}]
set well_right [expr {[lindex $mirror_extent 2] + 1.5}]
set well_top [expr {[lindex $mirror_extent 3] + 1.5}]
draw_ring $well_left $ring_bottom $well_right $well_top nsd nsc
rect nwell [expr {$well_left - 1.0}] $nwell_bottom [expr {$well_right + 1.0}] [expr {$well_top + 1.0}]
mcon $well_left $mirror_bus(VDD)
via1 $well_left $mirror_bus(VDD)

# RISERS
foreach net $risers {
    set x $riser($net)
    set levels [lsort -real $bus_level($net)]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $levels 0] - 0.2}] [expr {$x + 0.2}] \
        [expr {max([lindex $levels end], [lindex $levels 0] + 1.0) + 0.2}]
    foreach y $levels { via2 $x $y }
}

# PORTS AND INTERNAL NET NAMES
# The bias bench drives the mirror node by name in the extracted netlist.
foreach net {BOOST IDET IREF VDD VSS} {
    set y [lindex [lsort -real $bus_level($net)] 0]
    pin $net m3 [expr {$riser($net) - 0.1}] [expr {$y - 0.1}] [expr {$riser($net) + 0.1}] [expr {$y + 0.1}]
}
set y [expr {($detector_bus(mirror) + $return_bus(mirror)) / 2.0}]
pin mirror m4 [expr {$mirror_x - 0.1}] [expr {$y - 0.1}] [expr {$mirror_x + 0.1}] [expr {$y + 0.1}]
set y [expr {($detector_bus(idle_mirror) + $return_bus(mirror)) / 2.0}]
pin idle_mirror m4 [expr {$idle_x - 0.1}] [expr {$y - 0.1}] [expr {$idle_x + 0.1}] [expr {$y + 0.1}]
pin threshold m2 1.0 [expr {$bias_y - 0.1}] 1.2 [expr {$bias_y + 0.1}]
pin detector_gate m2 [expr {$bias_east - 0.1}] [expr {$gate_y - 0.1}] [expr {$bias_east + 0.1}] [expr {$gate_y + 0.1}]

# OUTPUT
select top cell
gds write pa_envbias.gds
quit -noprompt
