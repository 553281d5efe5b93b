# FINGER COUNTS
set reference_fingers 5
set transfer_fingers 2
set lin_sink_fingers 20
set pmos_diode_fingers 2
set main_mirror_fingers 72
set driver_mirror_fingers 50
set pmos_rows 2                 ;# rows of the pfet array, each with its own dummies
set switch_fingers 8            ;# each switch, w 5 a finger
set main_replica_fingers 12
set driver_replica_fingers 4
set main_base_fingers 3
set driver_base_fingers 1
set lin_replica_fingers 20
set lin_supply_fingers 32
set detector_fingers 2          ;# IDET leg, at the main mirror's finger
set lin_switch_fingers 1
set driver_head_fingers 8
set driver_foot_fingers 4
set foot_cut_fingers 8          ;# main ladder switches, w 5 at the foot and w 10 above
set middle_cut_fingers 16
set upper_cut_fingers 10
set head_cut_fingers 10
set hold_units 7                ;# each 250 kohm segment of the stack's hold ladder
set driver_hold_units 14        ;# each 500 kohm half of the cascode's hold divider

# FINGER TYPES
# device w l pitch
set finger(nmirror) {nfet_01v8 10 2 3.0}
set finger(pmirror) {pfet_01v8 4 1 2.0}
set finger(ncs) {nfet_01v8 5 0.15 1.1}
set finger(nreplica) {nfet_01v8 5 0.17 1.1}
set finger(nclamp) {nfet_01v8 1 0.15 1.1}
set finger(pswitch) {pfet_01v8 5 0.15 1.1}
set finger(plinear) {pfet_01v8 5 0.5 1.5}
set finger(ncut) {nfet_g5v0d10v5 5 0.5 1.6}
set finger(nshift) {nfet_g5v0d10v5 2 0.5 1.6}
set finger(ninverter) {nfet_g5v0d10v5 1 0.5 1.6}
set finger(pcut) {pfet_g5v0d10v5 10 0.5 1.6}
set finger(ppullup) {pfet_g5v0d10v5 0.42 4 5.6}
set finger(pinverter) {pfet_g5v0d10v5 2 0.5 1.6}
set finger(pdriver) {pfet_g5v0d10v5 4 0.5 1.6}

# LADDER RESISTORS
# w l
set resistor(main1) {1.41 19.68}
set resistor(main2) {1.41 18.45}
set resistor(main3) {1.41 17.53}
set resistor(main4) {5.73 3.11}
set resistor(driver1) {1.41 24.77}
set resistor(driver2) {5.73 3.22}
set resistor(hold) {0.35 34.93}

# The generator puts the gate center this far above the cell origin, and the
# center of the bottom gate contact this far below the gate, for both oxides.
set gate_offset(nfet) 0.155
set gate_offset(pfet) 0.18
set contact_drop(nfet) 0.275
set contact_drop(pfet) 0.32

set bus_pitch 0.9
set riser_pitch 1.0

source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc jumper {a a_end b b_end name} {
    global resistor_x ends
    set y [lindex $ends($a) $a_end]
    rect m1 $resistor_x($a) [expr {$y - 0.3}] $resistor_x($b) [expr {$y + 0.3}]
    label_port $name m1 [expr {($resistor_x($a) + $resistor_x($b)) / 2.0}] $y
}

# A row of single fingers whose bus heights are kept for the risers.
proc bias_row {args} {
    global bus_level
    set levels [draw_row {*}$args]
    foreach {net y} $levels {
        lappend bus_level($net) $y
    }
    return $levels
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
set risers {IREF pmos_gate VLIN VSS VGM1 main_leg VDD driver_leg VGD1 PD transfer_gate lin_gate
    enable pd_shift enable_pa pd_pa IDET VDDPA}
foreach net $risers { set riser($net) [expr {0.5 + [lsearch $risers $net] * $riser_pitch}] }
set margin [expr {[llength $risers] * $riser_pitch}]
set ring_x [expr {$margin + 1.0}]
set row_x [expr {$ring_x + 1.5}]

# NMOS MIRROR ROW
# The transfer leg and the sink have gates of their own, switched from IREF.
set nfet_order [interleave [list IREF $reference_fingers pmos_gate $transfer_fingers VLIN $lin_sink_fingers]]
array set mirror_gate {IREF IREF pmos_gate transfer_gate VLIN lin_gate}
set fingers [list {nmirror VSS VSS VSS}]
foreach drain $nfet_order { lappend fingers [list nmirror $drain VSS $mirror_gate($drain)] }
lappend fingers {nmirror VSS VSS VSS}
set levels [bias_row $row_x 2.0 $fingers {VSS IREF transfer_gate lin_gate pmos_gate VLIN}]
draw_buses $levels 0 [lindex $row_extent 2]
set nmirror_extent $row_extent

# CS REPLICAS, LADDER BASES, CLAMPS AND NMOS SWITCHES
# The thick-oxide switches and inverters sit at the end of the row, apart from
# the thin-oxide fingers.
# VLIN's clamp comes first, so that its bus in this row stays short.
set fingers {{nclamp VLIN VSS PD} gap}
foreach {type count drain source} [list nreplica $main_replica_fingers VGM1 VSS ncs $driver_replica_fingers VGD1 VSS \
        ncs $main_base_fingers main_base VSS ncs $driver_base_fingers driver_base driver_foot] {
    for {set i 0} {$i < $count} {incr i} { lappend fingers [list $type $drain $source $drain] }
    lappend fingers gap
}
lappend fingers {nclamp VGM1 VSS PD} {nclamp VGD1 VSS PD} {nclamp enable VSS PD} \
    {nclamp transfer_gate VSS PD} {nclamp lin_gate VSS PD} gap
for {set i 0} {$i < $driver_foot_fingers} {incr i} { lappend fingers {ncs driver_foot VSS enable} }
lappend fingers {ncs IREF transfer_gate enable}
for {set i 0} {$i < $lin_switch_fingers} {incr i} { lappend fingers {ncs IREF lin_gate enable} }
lappend fingers {gap 2.0}
lappend fingers {nshift pd_shift VSS enable} {ninverter enable_pa VSS pd_shift} {nshift pd_pa VSS enable_pa}
for {set i 0} {$i < $foot_cut_fingers} {incr i} { lappend fingers {ncut main_base main_low enable_pa} }
set y_small [expr {[lindex $nmirror_extent 3] + 2.5}]
set small_nets {VLIN VGM1 VSS VGD1 PD enable IREF transfer_gate lin_gate pd_shift enable_pa pd_pa
    driver_foot main_base main_low driver_base}
set levels [bias_row $row_x $y_small $fingers $small_nets]
set small_extent $row_extent
array set small_bus $levels
draw_buses [list VLIN $small_bus(VLIN)] 0 [expr {$row_x + [lindex $finger(nclamp) 3]}]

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
jumper driver1 1 driver2 1 VGDC
foreach {name end net} {main3 0 VGM3 main4 1 VGM4} {
    set y [lindex $ends($name) $end]
    rect m1 [expr {$resistor_x($name) - 0.5}] [expr {$y - 0.3}] [expr {$resistor_x($name) + 0.5}] [expr {$y + 0.3}]
    label_port $net m1 $resistor_x($name) $y
}

# Ladder bottoms reach the foot switch and the driver base on the two top buses of
# the small row. The driver base's bus crosses the main ladder on metal 3, over
# the main ladder's own risers to its tracks.
draw_buses [list VSS $small_bus(VSS) PD $small_bus(PD) VGM1 $small_bus(VGM1) VGD1 $small_bus(VGD1) \
    enable $small_bus(enable) IREF $small_bus(IREF) transfer_gate $small_bus(transfer_gate) \
    lin_gate $small_bus(lin_gate) pd_shift $small_bus(pd_shift) \
    enable_pa $small_bus(enable_pa) pd_pa $small_bus(pd_pa)] 0 [lindex $small_extent 2]
draw_buses [list driver_foot $small_bus(driver_foot) main_base $small_bus(main_base)] \
    [lindex $small_extent 0] [lindex $small_extent 2]
foreach {net name} {main_low main1 driver_base driver1} {
    set x $resistor_x($name)
    set y_end [lindex $ends($name) 0]
    set y $small_bus($net)
    if {$net eq "main_low"} {
        draw_buses [list $net $y] [lindex $small_extent 0] [expr {$x + 0.25}]
    } else {
        set west [expr {[lindex $small_extent 2] - 0.5}]
        draw_buses [list $net $y] [lindex $small_extent 0] [lindex $small_extent 2]
        via2 $west $y
        rect m3 [expr {$west - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via2 $x $y
    }
    rect m2 [expr {$x - 0.25}] $y_end [expr {$x + 0.25}] $y
    via1 $x $y_end
}

# HOLD LADDERS
# Units of equal length, side by side and joined end to end on metal 1. The
# stack's ladder runs from VSS through VGM2, VGM3 and VGM4 to VDDPA, and the
# cascode's divider from VSS through VGDC to VDD.
set hold_x0 [expr {max([lindex $nmirror_extent 2], $ladder_right) + 4.5}]
set hold_pitch 1.2
set stack_units [expr {4 * $hold_units}]
set hold_count [expr {$stack_units + 2 * $driver_hold_units}]
for {set k 0} {$k < $hold_count} {incr k} {
    set hx($k) [expr {$hold_x0 + $k * $hold_pitch}]
    lassign [draw_resistor hold $hx($k) 3.0] hold_bottom hold_top
}
foreach {first last} [list 0 [expr {$stack_units - 1}] $stack_units [expr {$hold_count - 1}]] {
    for {set k $first} {$k < $last} {incr k} {
        set y [expr {($k - $first) % 2 ? $hold_bottom : $hold_top}]
        rect m1 [expr {$hx($k) - 0.15}] [expr {$y - 0.3}] [expr {$hx([expr {$k + 1}]) + 0.15}] [expr {$y + 0.3}]
    }
}
set hold_right [expr {$hx([expr {$hold_count - 1}]) + 0.5}]
proc hold_tap {k} {
    global hx hold_pitch
    return [expr {$hx($k) + $hold_pitch / 2.0}]
}
foreach k [list 0 $stack_units] {
    rect m1 [expr {$hx($k) - 0.15}] 0.0 [expr {$hx($k) + 0.15}] $hold_bottom
    mcon $hx($k) 0.0
}

# TRACKS
# Metal 3 runs east above the ladders to the hold ladders and to the metal 4
# risers that climb to the PMOS switches. Each ladder end reaches its track on
# metal 2.
set track_y0 [expr {max([lindex $ends(main3) 1], $hold_top) + 1.7}]
set track_pitch 0.8
set k 0
foreach net {VGM2 main_middle VGM3 main_upper VGM4 main_head VGDC} {
    set track($net) [expr {$track_y0 + $k * $track_pitch}]
    incr k
}
set climb_x0 [expr {$ladder_right + 1.5}]
set k 0
foreach net {main_middle VGM3 main_upper VGM4 main_head} {
    set climb($net) [expr {$climb_x0 + $k * $track_pitch}]
    incr k
}
proc rise {x y1 y2} {
    rect m2 [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.2}]
    via1 $x $y1
    via2 $x $y2
}
proc stub {x1 x2 y} {
    rect m1 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}
set start(VGM2) [list $resistor_x(main1) [lindex $ends(main1) 1]]
set start(main_middle) [list $resistor_x(main2) [lindex $ends(main2) 0]]
set start(VGM3) [list $resistor_x(main3) [lindex $ends(main3) 0]]
set start(main_upper) [list [expr {$resistor_x(main3) + 1.5}] [lindex $ends(main3) 1]]
stub $resistor_x(main3) [expr {$resistor_x(main3) + 1.5}] [lindex $ends(main3) 1]
set start(VGM4) [list [expr {$resistor_x(main4) + 4.0}] [lindex $ends(main4) 1]]
stub $resistor_x(main4) [expr {$resistor_x(main4) + 4.0}] [lindex $ends(main4) 1]
set start(main_head) [list $resistor_x(main4) [lindex $ends(main4) 0]]
set start(VGDC) [list $resistor_x(driver1) [lindex $ends(driver1) 1]]
if {$hold_units > 0} {
    set finish(VGM2) [list [hold_tap [expr {$hold_units - 1}]] $hold_top]
    set finish(VGM3) [list [hold_tap [expr {2 * $hold_units - 1}]] $hold_bottom]
    set finish(VGM4) [list [hold_tap [expr {3 * $hold_units - 1}]] $hold_top]
}
set finish(VGDC) [list [hold_tap [expr {$stack_units + $driver_hold_units - 1}]] $hold_bottom]
foreach net {VGM2 main_middle VGM3 main_upper VGM4 main_head VGDC} {
    if {![info exists climb($net)] && ![info exists finish($net)]} continue
    lassign $start($net) x y
    rise $x $y $track($net)
    set east [expr {[info exists climb($net)] ? $climb($net) : 0}]
    if {[info exists finish($net)]} {
        lassign $finish($net) sx sy
        rise $sx $sy $track($net)
        set east [expr {max($east, $sx)}]
    }
    rect m3 [expr {$x - 0.2}] [expr {$track($net) - 0.15}] [expr {$east + 0.2}] [expr {$track($net) + 0.15}]
}
set tracks_top [expr {$track(VGDC) + 0.5}]

# SUBSTRATE RING
set block_top [expr {max([lindex $small_extent 3], $ladder_top + 1.0, $tracks_top) + 1.5}]
set block_right [expr {max([lindex $nmirror_extent 2], $ladder_right, $hold_right) + 1.5}]
draw_ring $ring_x 0.0 $block_right $block_top psd psc
tap_strip $ring_x [expr {$hold_x0 - 1.0}] [expr {[lindex $nmirror_extent 3] + 1.0}] psd psc
# The switch row's VSS bus lies over the wells and stays off this ring.
foreach y $bus_level(VSS) {
    if {$y > $block_top} continue
    mcon $ring_x $y
    via1 $ring_x $y
}

# PMOS SWITCHES, RELEASES, LINEARIZER REPLICA AND VDDPA SWITCHES
# The thin-oxide fingers sit in the VDD well, and the thick-oxide ones in a well
# of their own on VDDPA, east of it.
proc row_width {fingers} {
    global finger
    set width 0
    foreach f $fingers {
        if {[lindex $f 0] eq "gap"} {
            set width [expr {$width + ([llength $f] > 1 ? [lindex $f 1] : 0.6)}]
        } else {
            set width [expr {$width + [lindex $finger([lindex $f 0]) 3]}]
        }
    }
    return $width
}
set nwell_bottom [expr {$block_top + 2.0}]
set ring_bottom [expr {$nwell_bottom + 1.0}]
set fingers {}
for {set i 0} {$i < $switch_fingers} {incr i} { lappend fingers {pswitch main_leg VGM1 PD} }
for {set i 0} {$i < $switch_fingers} {incr i} { lappend fingers {pswitch driver_leg VGD1 PD} }
lappend fingers gap
for {set i 0} {$i < $lin_replica_fingers} {incr i} { lappend fingers {plinear VLIN lin_source VLIN} }
for {set i 0} {$i < $lin_supply_fingers} {incr i} { lappend fingers {pswitch lin_source VDD PD} }
lappend fingers gap {pswitch pmos_gate VDD enable} {pswitch enable VDD PD}
for {set i 0} {$i < $driver_head_fingers} {incr i} { lappend fingers {pswitch driver_head VDD PD} }
for {set i 0} {$i < $detector_fingers} {incr i} { lappend fingers {pmirror IDET VDD pmos_gate} }
set thin_right [expr {$row_x + [row_width $fingers]}]
set pfet_count [expr {$pmos_diode_fingers + $main_mirror_fingers + $driver_mirror_fingers}]
set per_row [expr {int(ceil(double($pfet_count) / $pmos_rows))}]
set pmirror_right [expr {$row_x + ($per_row + 2) * [lindex $finger(pmirror) 3]}]
set head_x $resistor_x(driver2)
set well_right [expr {max($pmirror_right, $thin_right, $head_x + 1.0) + 1.5}]
set thick_ring_x [expr {$well_right + 5.0}]
set thick_row_x [expr {$thick_ring_x + 1.5}]
lappend fingers [list gap [expr {$thick_row_x - $thin_right}]]
for {set i 0} {$i < $head_cut_fingers} {incr i} { lappend fingers {pcut main_head VDDPA pd_pa} }
for {set i 0} {$i < $upper_cut_fingers} {incr i} { lappend fingers {pcut main_upper VGM4 pd_pa} }
for {set i 0} {$i < $middle_cut_fingers} {incr i} { lappend fingers {pcut main_middle VGM3 pd_pa} }
lappend fingers gap {ppullup pd_shift VDDPA VSS} {pinverter enable_pa VDDPA pd_shift} {pdriver pd_pa VDDPA enable_pa}
# An empty slot keeps VLIN's bus away from the next one.
set thin_nets {VGM1 main_leg VDD lin_source driver_leg VGD1 PD VLIN driver_head enable pmos_gate IDET}
set slots [linsert $thin_nets [expr {[lsearch $thin_nets VLIN] + 1}] {}]
set thick_nets {VDDPA main_head VGM4 main_upper VGM3 main_middle pd_pa pd_shift enable_pa VSS}
set levels [bias_row $row_x [expr {$ring_bottom + 2.0}] $fingers [concat $slots $thick_nets] {} top]
array set switch_bus $levels
set switch_extent $row_extent
set thick_right [expr {[lindex $switch_extent 2] + 1.5}]
# VLIN's bus stops at the replica's last finger, because its capacitance reaches
# the driver gate through MP's 300 ohm and moves S11. The supply switch sits east
# of the replica for the same reason, and the replica's source bus spans the two.
set replica_fingers [lsearch -exact -all $fingers {plinear VLIN lin_source VLIN}]
set supply_fingers [lsearch -exact -all $fingers {pswitch lin_source VDD PD}]
set lin_west [expr {$row_x + [row_width [lrange $fingers 0 [expr {[lindex $replica_fingers 0] - 1}]]]}]
set vlin_right [expr {$row_x + [row_width [lrange $fingers 0 [lindex $replica_fingers end]]]}]
set supply_right [expr {$row_x + [row_width [lrange $fingers 0 [lindex $supply_fingers end]]]}]
draw_buses [list lin_source $switch_bus(lin_source)] $lin_west $supply_right
foreach net [lsearch -all -inline -not -exact $thin_nets lin_source] {
    set east [expr {$net eq "VLIN" ? $vlin_right : max($thin_right, $head_x + 0.3)}]
    draw_buses [list $net $switch_bus($net)] 0 $east
}
draw_buses [list VDD $switch_bus(VDD)] 0 [expr {$hx([expr {$hold_count - 1}]) + 0.3}]
foreach net {VDDPA pd_pa pd_shift enable_pa VSS} {
    draw_buses [list $net $switch_bus($net)] 0 [lindex $switch_extent 2]
}
foreach net {main_head VGM4 main_upper VGM3 main_middle} {
    draw_buses [list $net $switch_bus($net)] [expr {$climb($net) - 0.3}] [lindex $switch_extent 2]
}

# METAL 4 RISERS
proc climb_to {x y_low y_high} {
    via3 $x $y_low
    rect m4 [expr {$x - 0.2}] [expr {$y_low - 0.2}] [expr {$x + 0.2}] [expr {$y_high + 0.2}]
    via3 $x $y_high
    via2 $x $y_high
}
foreach net {main_middle VGM3 main_upper VGM4 main_head} {
    climb_to $climb($net) $track($net) $switch_bus($net)
}

# The driver ladder's head switch, VDD and VDDPA reach their resistor ends on metal 4.
# The head switch's climb starts below the driver ladder's head, clear of the tracks.
set head_y [expr {[lindex $ends(driver2) 0] - 1.1}]
rect m1 [expr {$head_x - 0.3}] [expr {$head_y - 0.3}] [expr {$head_x + 0.3}] [lindex $ends(driver2) 0]
set climbs [list $head_x $head_y driver_head $hx([expr {$hold_count - 1}]) $hold_bottom VDD]
if {$hold_units > 0} { lappend climbs $hx([expr {$stack_units - 1}]) $hold_bottom VDDPA }
foreach {x y net} $climbs {
    via1 $x $y
    via2 $x $y
    climb_to $x $y $switch_bus($net)
}

# PMOS MIRROR ROWS
set pfet_order [interleave [list pmos_gate $pmos_diode_fingers main_leg $main_mirror_fingers \
    driver_leg $driver_mirror_fingers]]
set y_row [expr {[lindex $switch_extent 3] + 2.3}]
set well_strips [list [expr {[lindex $switch_extent 3] + 0.8}]]
for {set row 0} {$row < $pmos_rows} {incr row} {
    set fingers [list {pmirror VDD VDD VDD}]
    foreach drain [lrange $pfet_order [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]] {
        lappend fingers [list pmirror $drain VDD pmos_gate]
    }
    lappend fingers {pmirror VDD VDD VDD}
    set levels [bias_row $row_x $y_row $fingers {main_leg VDD driver_leg pmos_gate}]
    draw_buses $levels 0 [lindex $row_extent 2]
    lappend well_strips [expr {[lindex $row_extent 3] + 0.8}]
    set y_row [expr {[lindex $row_extent 3] + 2.3}]
}
set well_strips [lrange $well_strips 0 end-1]

# N-WELLS AND THEIR RINGS
set well_top [expr {$y_row - 0.8}]
draw_ring $ring_x $ring_bottom $well_right $well_top nsd nsc
foreach y $well_strips { tap_strip $ring_x $well_right $y nsd nsc }
rect nwell [expr {$ring_x - 1.0}] $nwell_bottom [expr {$well_right + 1.0}] [expr {$well_top + 1.0}]
foreach y $bus_level(VDD) {
    mcon $ring_x $y
    via1 $ring_x $y
}
set thick_top [expr {[lindex $switch_extent 3] + 1.0}]
draw_ring $thick_ring_x $ring_bottom $thick_right $thick_top mvnsd mvnsc
rect nwell [expr {$thick_ring_x - 1.0}] $nwell_bottom [expr {$thick_right + 1.0}] [expr {$thick_top + 1.0}]
mcon $thick_ring_x $switch_bus(VDDPA)
via1 $thick_ring_x $switch_bus(VDDPA)

# RISERS
foreach net $risers {
    set x $riser($net)
    set levels [lsort -real $bus_level($net)]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $levels 0] - 0.2}] [expr {$x + 0.2}] [expr {max([lindex $levels end], [lindex $levels 0] + 1.0) + 0.2}]
    foreach y $levels { via2 $x $y }
}

# PORTS
foreach net {IREF PD VDD VSS VGD1 VGM1 VLIN IDET VDDPA} {
    label_port $net m3 $riser($net) [lindex [lsort -real $bus_level($net)] 0]
}

# OUTPUT
gds write pa_bias.gds
quit -noprompt
