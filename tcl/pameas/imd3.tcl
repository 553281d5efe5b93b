namespace eval pameas {}

# AM-AM AND AM-PM TABLE
# Rows of {input amplitude, output amplitude, phase in degrees}, rising in input,
# thinned to about one row per stepDb of drive. A per-cycle list in extra is
# carried as a fourth column.
proc pameas::envelope_table {inputAmplitude outputAmplitude phase first last {stepDb 0.05} {extra {}}} {
    set rows {}
    set lastDb -1e9
    for {set index $first} {$index <= $last} {incr index} {
        set a [lindex $inputAmplitude $index]
        if {$a <= 0} {
            continue
        }
        set db [expr {20.0 * log10($a)}]
        if {$db < $lastDb + $stepDb} {
            continue
        }
        set row [list $a [lindex $outputAmplitude $index] [lindex $phase $index]]
        if {[llength $extra] > 0} {
            lappend row [lindex $extra $index]
        }
        lappend rows $row
        set lastDb $db
    }
    if {[llength $rows] < 2} {
        error "envelope table has fewer than two rows"
    }
    return $rows
}

# LINEAR LOOK-UP
# Below the first row the gain and phase of the first row hold. Above the last row
# the table is not extrapolated.
proc pameas::lookup {table amplitude} {
    set first [lindex $table 0]
    if {$amplitude <= [lindex $first 0]} {
        set gain [expr {[lindex $first 1] / [lindex $first 0]}]
        return [list [expr {$gain * $amplitude}] [lindex $first 2]]
    }
    set previous $first
    foreach row [lrange $table 1 end] {
        if {$amplitude <= [lindex $row 0]} {
            lassign $previous a0 y0 p0
            lassign $row a1 y1 p1
            set fraction [expr {($amplitude - $a0) / ($a1 - $a0)}]
            return [list [expr {$y0 + $fraction * ($y1 - $y0)}] [expr {$p0 + $fraction * ($p1 - $p0)}]]
        }
        set previous $row
    }
    error "drive [format %g $amplitude] lies above the table's last row [format %g [lindex $previous 0]]"
}

# TWO-TONE SPECTRUM
# Two equal tones of input amplitude a each, at +-df/2 about the carrier. Over one
# period 2/df the drive is 2a*cos(2*pi*t/T), so bins +-1 are the tones and +-3 the
# third-order products. Returns {tone amplitude, worse IMD3 in dBc}.
proc pameas::two_tone {table amplitude {points 256}} {
    variable pi
    set reference [lindex [lookup $table [lindex $table 0 0]] 1]
    foreach bin {1 -1 3 -3} {
        set real($bin) 0.0
        set imaginary($bin) 0.0
    }
    for {set index 0} {$index < $points} {incr index} {
        set angle [expr {2.0 * $pi * $index / $points}]
        set drive [expr {2.0 * $amplitude * cos($angle)}]
        lassign [lookup $table [expr {abs($drive)}]] magnitude phase
        set sign [expr {$drive < 0 ? -1.0 : 1.0}]
        set theta [expr {($phase - $reference) * $pi / 180.0}]
        set yReal [expr {$sign * $magnitude * cos($theta)}]
        set yImaginary [expr {$sign * $magnitude * sin($theta)}]
        foreach bin {1 -1 3 -3} {
            set turn [expr {-$bin * $angle}]
            set real($bin) [expr {$real($bin) + $yReal * cos($turn) - $yImaginary * sin($turn)}]
            set imaginary($bin) [expr {$imaginary($bin) + $yReal * sin($turn) + $yImaginary * cos($turn)}]
        }
    }
    foreach bin {1 -1 3 -3} {
        set level($bin) [expr {hypot($real($bin), $imaginary($bin)) / $points}]
    }
    set upper [expr {20.0 * log10($level(3) / $level(1))}]
    set lower [expr {20.0 * log10($level(-3) / $level(-1))}]
    return [list [expr {0.5 * ($level(1) + $level(-1))}] [expr {max($upper, $lower)}]]
}

# IMD3 WITH EACH TONE 6 DB BELOW OUTPUT P1DB
# The tone amplitude is found by bisection, bounded to 60 steps.
proc pameas::imd3 {table loadOhms p1dbDbm {backoffDb 6.0}} {
    set target [expr {$p1dbDbm - $backoffDb}]
    set low 0.0
    set high [expr {0.5 * [lindex $table end 0]}]
    lassign [two_tone $table $high] tone dbc
    if {[dbm_delivered $tone $loadOhms] < $target} {
        error "the table ends before each tone reaches [format %.2f $target] dBm"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [two_tone $table $middle] tone dbc
        if {[dbm_delivered $tone $loadOhms] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [two_tone $table $high]
}
