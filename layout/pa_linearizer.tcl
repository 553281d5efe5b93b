# DEVICE COUNTS
set fingers 64
set rows 2
set coupling_columns 6
set coupling_rows 3
set coupling_unit 30
set bias_length 1.35

# pfet_01v8 finger pitch at l = 0.5 with shared contacts, as the generator draws it
set pitch 0.79
set row_pitch 6.18
set per_row [expr {$fingers / $rows}]
set half [expr {$per_row * $pitch / 2}]

drc off
snap internal
cellname create pa_linearizer
load pa_linearizer

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# COUPLING CAPACITOR
# Tops (G) join in a metal 4 comb along the upper edge. The bottom plates (mpg) merge
# into one metal 3 plate that runs east to the MOS gate.
device sky130_fd_pr__cap_mim_m3_1 0 0 0 w $coupling_unit l $coupling_unit nx $coupling_columns ny $coupling_rows
set pitch_x [expr {$coupling_unit + 3.06}]
set array_w [expr {$coupling_columns * $pitch_x - 1.2}]
set array_h [expr {$coupling_rows * ($coupling_unit + 1.6)}]
set left [expr {-$array_w / 2}]
set ceiling [expr {$array_h / 2}]
for {set c 0} {$c < $coupling_columns} {incr c} {
    set x [expr {$left + $c * $pitch_x + 0.395}]
    rect m4 $x [expr {$ceiling - 1.0}] [expr {$x + $coupling_unit - 0.39}] [expr {$ceiling + 1.4}]
}
set comb_east [expr {$left + ($coupling_columns - 1) * $pitch_x + $coupling_unit + 0.005}]
rect m4 [expr {$left + 0.395}] [expr {$ceiling + 0.6}] $comb_east [expr {$ceiling + 2.0}]
pin G m4 -5.0 [expr {$ceiling + 0.7}] 5.0 [expr {$ceiling + 1.9}]
rect m3 $left [expr {0.6 - $ceiling}] [expr {-$left}] [expr {$ceiling - 0.6}]

# MOS CAPACITOR
# Sources, drains and the n-tap ring all sit on LIN under one metal 2 plate. The
# gate pads above and below each row join on metal 1 and leave west.
set mos_x [expr {-$left + 4.0 + $half + 2.0}]
device sky130_fd_pr__pfet_01v8 $mos_x 0 0 w 5 l 0.5 nf $per_row m $rows
set first_row [expr {-($rows - 1) * $row_pitch / 2}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$first_row + $r * $row_pitch}]
    for {set j 0} {$j <= $per_row} {incr j} {
        set x [expr {$mos_x - $half + $j * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 2.46}] [expr {$x + 0.13}] [expr {$y + 2.46}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 2.4}] [expr {$x + 0.13}] [expr {$y + 2.4}]
    }
}

# gate bars between rows take the pads of both, the outer two are wider
set bottom [expr {$first_row - 4.29}]
set top [expr {-$bottom}]
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$first_row + ($r - 0.5) * $row_pitch}]
    set y1 [expr {$r == 0 ? $bottom : $y - $row_pitch / 2 + 2.705}]
    set y2 [expr {$r == $rows ? $top : $y + $row_pitch / 2 - 2.705}]
    rect m1 [expr {$mos_x - $half - 2.0}] $y1 [expr {$mos_x + $half - 0.165}] $y2
}
set plate [expr {-$first_row + 2.5}]
set ring_x [expr {$mos_x + $half + 0.57}]
set lin_east [expr {$ring_x + 4.0}]
rect m2 [expr {$mos_x - $half - 0.25}] [expr {-$plate}] $lin_east $plate
rect m1 [expr {$ring_x - 0.145}] [expr {0.06 - $plate}] [expr {$ring_x + 0.66}] [expr {$plate - 0.06}]
rect mcon [expr {$ring_x - 0.085}] [expr {0.12 - $plate}] [expr {$ring_x + 0.085}] [expr {$plate - 0.12}]
rect via1 [expr {$ring_x + 0.25}] [expr {0.12 - $plate}] [expr {$ring_x + 0.6}] [expr {$plate - 0.12}]
pin LIN m2 [expr {$lin_east - 2.0}] -1.0 $lin_east 1.0

# gate bus, metal 1 to 3
set gate_west [expr {$mos_x - $half - 2.0}]
set gate_east [expr {$mos_x - $half - 0.55}]
rect m1 $gate_west $bottom $gate_east $top
rect m2 $gate_west $bottom $gate_east $top
rect via1 [expr {$gate_west + 0.1}] [expr {$top - 1.5}] [expr {$gate_east - 0.1}] [expr {$top - 0.1}]
rect via1 [expr {$gate_west + 0.1}] [expr {$bottom + 0.1}] [expr {$gate_east - 0.1}] [expr {$bottom + 1.5}]
rect via2 [expr {$gate_west + 0.1}] -4.4 [expr {$gate_east - 0.1}] 4.4
rect m3 [expr {-$left - 0.5}] -4.5 $gate_east 4.5

# BIAS RESISTOR AND SUBSTRATE TIE
set bias_x [expr {$gate_west + 0.75}]
set bias_y -16.0
device sky130_fd_pr__res_high_po_2p85 $bias_x $bias_y 0 l $bias_length
set head [expr {$bias_length / 2 - 0.025}]
rect m1 [expr {$bias_x - 0.7}] [expr {$bias_y + $head + 0.5}] [expr {$bias_x + 0.7}] [expr {$bottom + 0.5}]
pin VLIN m1 [expr {$bias_x - 1.2}] [expr {$bias_y - $head - 1.9}] [expr {$bias_x + 1.2}] [expr {$bias_y - $head - 0.2}]

set tie_x [expr {$bias_x + 7.0}]
rect psd [expr {$tie_x - 1.5}] [expr {$bias_y - 0.6}] [expr {$tie_x + 1.5}] [expr {$bias_y + 0.6}]
rect li [expr {$tie_x - 1.5}] [expr {$bias_y - 0.6}] [expr {$tie_x + 1.5}] [expr {$bias_y + 0.6}]
rect psc [expr {$tie_x - 1.3}] [expr {$bias_y - 0.35}] [expr {$tie_x - 0.3}] [expr {$bias_y + 0.35}]
rect m1 [expr {$tie_x + 0.2}] [expr {$bias_y - 0.45}] [expr {$tie_x + 1.4}] [expr {$bias_y + 0.45}]
rect mcon [expr {$tie_x + 0.3}] [expr {$bias_y - 0.35}] [expr {$tie_x + 1.3}] [expr {$bias_y + 0.35}]
pin VSS m1 [expr {$tie_x + 0.2}] [expr {$bias_y - 0.45}] [expr {$tie_x + 1.4}] [expr {$bias_y + 0.45}]

# INTERNAL NET NAMES
# The benches probe MP's gate by name in the extracted netlist.
pin mpg m3 [expr {-$left + 1.0}] -1.0 [expr {-$left + 3.0}] 1.0

# OUTPUT
select top cell
gds write pa_linearizer.gds
quit -noprompt
