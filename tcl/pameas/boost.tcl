namespace eval pameas {}

# LINEAR INTERPOLATION
# ys against rising xs, held at the end values outside them.
proc pameas::interpolate {x xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 1} {
        error "interpolation needs as many values as abscissae, and at least one"
    }
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $xs $index]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$index - 1}]]
            if {$x1 <= $x0} {
                error "abscissae do not rise at $x1"
            }
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return [lindex $ys end]
}

# READING ACROSS BOOST LEVELS
# Linear between the two levels about b and extended along the outer pair, as
# the model reads its table.
proc pameas::across_levels {b levels values} {
    set count [llength $levels]
    if {$count != [llength $values]} {
        error "[llength $values] values for $count boost levels"
    }
    if {$count == 1} {
        return [lindex $values 0]
    }
    set lower 0
    while {$lower < $count - 2 && $b > [lindex $levels [expr {$lower + 1}]]} {
        incr lower
    }
    set b0 [lindex $levels $lower]
    set b1 [lindex $levels [expr {$lower + 1}]]
    set v0 [lindex $values $lower]
    set v1 [lindex $values [expr {$lower + 1}]]
    return [expr {$v0 + ($b - $b0) / ($b1 - $b0) * ($v1 - $v0)}]
}

# HELD DRIVES
# Gain (dB, load amplitude against the open-circuit source) and phase (deg) over
# the last count cycles of each hold, and the mean of a per-cycle list there.
# ends are the cycle indices at which the holds end.
proc pameas::hold_readings {source output means ends count} {
    set total [llength [dict get $source amplitude]]
    set readings {}
    foreach end $ends {
        set first [expr {$end - $count + 1}]
        if {$first < 0 || $end >= $total} {
            error "a hold ending at cycle $end lies outside the $total cycles"
        }
        set reading [settled $source $output $count [expr {$total - 1 - $end}]]
        lappend readings [dict create amplitude [dict get $reading input] output [dict get $reading output] \
                              gain_db [dict get $reading gain_db] phase_deg [dict get $reading phase_deg] \
                              mean [expr {[tcl::mathop::+ {*}[lrange $means $first $end]] / double($count)}]]
    }
    return $readings
}

# TABLE WITH THE BOOST AS A STATE
# nominal holds rows of {input amplitude, output amplitude, phase, settled boost}
# from the slow ramp. grid holds, for each boost level, its boost (uA) and its
# readings at the same few held drives. At each held drive the grid gives the
# change of gain and phase that each level makes against the settled boost
# there; between the drives the change is taken linearly in dB of drive, and held
# beyond them. The table's rows are the ramp's with those changes, so that the
# model, read at the settled boost, gives the ramp again at every held drive.
proc pameas::boost_table {nominal grid tauNs gain} {
    set levels [lmap level $grid {dict get $level boost}]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] <= [lindex $levels [expr {$index - 1}]]} {
            error "boost levels [join $levels {, }] uA do not rise"
        }
    }
    set drives [lmap reading [dict get [lindex $grid 0] readings] {dict get $reading amplitude}]
    foreach level $grid {
        set own [lmap reading [dict get $level readings] {dict get $reading amplitude}]
        if {[llength $own] != [llength $drives]} {
            error "the boost levels were read at different numbers of drives"
        }
        foreach a $own b $drives {
            if {abs($a - $b) > 1e-3 * $b} {
                error "the boost levels were read at different drives ($a and $b V)"
            }
        }
    }
    set nominalAmplitudes [lmap row $nominal {lindex $row 0}]
    set settled [lmap row $nominal {lindex $row 3}]

    # CHANGE AT EACH HELD DRIVE
    set drivesDb {}
    foreach column [lrange $levels 0 end] {
        set gainChange($column) {}
        set phaseChange($column) {}
    }
    set index 0
    foreach drive $drives {
        set b [interpolate $drive $nominalAmplitudes $settled]
        set gains [lmap level $grid {dict get [lindex [dict get $level readings] $index] gain_db}]
        set reference [dict get [lindex [dict get [lindex $grid 0] readings] $index] phase_deg]
        set phases [lmap level $grid {
            expr {$reference + [wrap_degrees [expr {[dict get [lindex [dict get $level readings] $index] phase_deg] - $reference}]]}
        }]
        set gainThere [across_levels $b $levels $gains]
        set phaseThere [across_levels $b $levels $phases]
        foreach column $levels g $gains p $phases {
            lappend gainChange($column) [expr {$g - $gainThere}]
            lappend phaseChange($column) [expr {$p - $phaseThere}]
        }
        lappend drivesDb [expr {20.0 * log10($drive)}]
        incr index
    }

    # ROWS
    set rows {}
    foreach row $nominal {
        lassign $row a y p b
        set line [list $a [expr {$b / $gain}]]
        set db [expr {20.0 * log10($a)}]
        foreach column $levels {
            set g [interpolate $db $drivesDb $gainChange($column)]
            lappend line [expr {$y * pow(10.0, $g / 20.0)}] [expr {$p + [interpolate $db $drivesDb $phaseChange($column)]}]
        }
        lappend rows $line
    }
    return [dict create boost $levels tau_ns $tauNs gain $gain rows $rows]
}

# READINGS MOVED TO THEIR LEVEL
# Each reading carries the boost it was taken at. It is moved to its level's
# boost along the slope of gain and phase between it and the reading of the
# neighbouring level at the same drive. Needs two levels or more.
proc pameas::level_readings {grid} {
    set count [llength $grid]
    if {$count < 2} {
        error "readings are moved along the slope between levels, and there is only one level"
    }
    set result {}
    for {set level 0} {$level < $count} {incr level} {
        set other [expr {$level < $count - 1 ? $level + 1 : $level - 1}]
        set target [dict get [lindex $grid $level] boost]
        set moved {}
        foreach reading [dict get [lindex $grid $level] readings] neighbour [dict get [lindex $grid $other] readings] {
            set b [dict get $reading boost]
            set span [expr {[dict get $neighbour boost] - $b}]
            if {abs($span) < 1e-9} {
                error "two levels were read at the same boost, [format %.4f $b] uA"
            }
            set share [expr {($target - $b) / $span}]
            set phaseStep [wrap_degrees [expr {[dict get $neighbour phase_deg] - [dict get $reading phase_deg]}]]
            dict set reading gain_db [expr {[dict get $reading gain_db] + $share * ([dict get $neighbour gain_db] - [dict get $reading gain_db])}]
            dict set reading phase_deg [expr {[dict get $reading phase_deg] + $share * $phaseStep}]
            dict set reading measured_boost $b
            dict set reading boost $target
            lappend moved $reading
        }
        lappend result [dict create boost $target readings $moved]
    }
    return $result
}
