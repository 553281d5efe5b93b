namespace eval pameas {}

# WORST OF NAMED FIGURES
# sense is max or min; pairs is a flat list of name value. Returns {name value}.
proc pameas::worst {sense pairs} {
    if {$sense ni {max min}} {
        error "worst takes max or min, not $sense"
    }
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        error "worst needs name value pairs"
    }
    set bestName ""
    set bestValue ""
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        if {$bestName eq "" ||
            ($sense eq "max" && $value > $bestValue) ||
            ($sense eq "min" && $value < $bestValue)} {
            set bestName $name
            set bestValue $value
        }
    }
    return [list $bestName $bestValue]
}

# COMPRESSION POINT
# pin and gain are per-cycle lists in rising drive. The reference gain is the mean
# over the first referenceDb of drive. Returns the fractional cycle index at which
# the gain first falls 1 dB below it, by linear interpolation, and the reference.
proc pameas::compression_index {pin gain {referenceDb 1.0} {drop 1.0}} {
    if {[llength $pin] < 4} {
        error "too few cycles to find compression"
    }
    set start [lindex $pin 0]
    set sum 0.0
    set used 0
    foreach p $pin g $gain {
        if {$p > $start + $referenceDb} {
            break
        }
        set sum [expr {$sum + $g}]
        incr used
    }
    set reference [expr {$sum / $used}]
    return [list [compression_below $gain $reference $drop] $reference]
}

# The fractional cycle index at which the gain first falls drop dB below a given
# reference, such as the small-signal gain. A gain already that far down at the
# first cycle is an error, because the point lies before the list.
proc pameas::compression_below {gain reference {drop 1.0}} {
    set count [llength $gain]
    if {$count < 4} {
        error "too few cycles to find compression"
    }
    if {![string is double -strict $reference]} {
        error "the reference gain is not a number: $reference"
    }
    set target [expr {$reference - $drop}]
    if {[lindex $gain 0] <= $target} {
        error "the gain is already $drop dB below the reference at the first cycle"
    }
    for {set index 1} {$index < $count} {incr index} {
        set now [lindex $gain $index]
        if {$now <= $target} {
            set before [lindex $gain [expr {$index - 1}]]
            set fraction [expr {($before - $target) / ($before - $now)}]
            return [expr {$index - 1 + $fraction}]
        }
    }
    error "the ramp never compresses by $drop dB"
}

# GAIN OF A HELD DRIVE
# Power gain in dB over cycles first to last of per-cycle tables of the
# open-circuit source behind sourceOhms and the load voltage across loadOhms.
proc pameas::held_gain {source output first last sourceOhms loadOhms} {
    set sourceAmplitudes [dict get $source amplitude]
    set outputAmplitudes [dict get $output amplitude]
    if {$first < 0 || $first > $last || $last >= min([llength $sourceAmplitudes], [llength $outputAmplitudes])} {
        error "cycles $first to $last lie outside the [llength $sourceAmplitudes] cycles held"
    }
    set available 0.0
    set delivered 0.0
    foreach a [lrange $sourceAmplitudes $first $last] b [lrange $outputAmplitudes $first $last] {
        set available [expr {$available + $a * $a / (8.0 * $sourceOhms)}]
        set delivered [expr {$delivered + $b * $b / (2.0 * $loadOhms)}]
    }
    if {$available <= 0 || $delivered <= 0} {
        error "no drive or no output over cycles $first to $last"
    }
    return [expr {10.0 * log10($delivered / $available)}]
}

proc pameas::at_index {values position} {
    set low [expr {int(floor($position))}]
    set fraction [expr {$position - $low}]
    set high [expr {min($low + 1, [llength $values] - 1)}]
    set a [lindex $values $low]
    set b [lindex $values $high]
    return [expr {$a + $fraction * ($b - $a)}]
}

# INDEX RANGE OF A DRIVE SPAN
proc pameas::span {pin from to} {
    set first -1
    set last -1
    set index 0
    foreach p $pin {
        if {$p >= $from && $p <= $to} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    if {$first < 0} {
        error "no cycle lies between [format %.2f $from] and [format %.2f $to] dBm"
    }
    return [list $first $last]
}

# RAMP FIGURES
# source: per-cycle table of the open-circuit source voltage behind sourceOhms.
# output: per-cycle table of the load voltage across loadOhms.
# supplies: list of {volts meanCurrentList} whose product is drawn power.
# spanStart: drive (dBm) where AM-PM and the peaks begin.
# smoothCycles: width of the running mean taken over the per-cycle phase before
# AM-PM is read (1 takes none).
# reference: the small-signal gain in dB, from a held drive before the ramp. Left
# empty, the mean gain over the ramp's first dB stands in, which reads low on a
# ramp that is already compressing at its start.
proc pameas::ramp_figures {source output supplies sourceOhms loadOhms spanStart {smoothCycles 1} {reference {}}} {
    set pin [lmap a [dict get $source amplitude] {dbm_available $a $sourceOhms}]
    set pout [lmap a [dict get $output amplitude] {dbm_delivered $a $loadOhms}]
    set gain [lmap o $pout i $pin {expr {$o - $i}}]
    if {$reference eq ""} {
        lassign [compression_index $pin $gain] position reference
    } else {
        set position [compression_below $gain $reference]
    }

    set pinCompressed [at_index $pin $position]
    set poutCompressed [at_index $pout $position]
    if {$pinCompressed < $spanStart} {
        error "input P1dB [format %.2f $pinCompressed] dBm lies below the $spanStart dBm start of the AM-PM span"
    }
    set phase [running_mean [phase_difference [dict get $output phase] [dict get $source phase]] $smoothCycles]
    lassign [span $pin $spanStart $pinCompressed] first last
    set window [lrange $phase $first $last]
    set ampm [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]

    # supply power averaged over eleven cycles about P1dB
    set centre [expr {int(round($position))}]
    set low [expr {max(0, $centre - 5)}]
    set high [expr {min([llength $pin] - 1, $centre + 5)}]
    set drawn 0.0
    foreach supply $supplies {
        lassign $supply volts currents
        set part [lrange $currents $low $high]
        set average [expr {[tcl::mathop::+ {*}$part] / [llength $part]}]
        set drawn [expr {$drawn + $volts * $average}]
    }
    if {$drawn <= 0} {
        error "supplies draw no power at P1dB"
    }
    set added [expr {1e-3 * (pow(10.0, $poutCompressed / 10.0) - pow(10.0, $pinCompressed / 10.0))}]
    set pae [expr {100.0 * $added / $drawn}]

    return [dict create p1db_dbm $poutCompressed p1db_in_dbm $pinCompressed \
                gain_small_db $reference ampm_deg $ampm pae_pct $pae \
                position $position first $first last $last \
                pin $pin pout $pout phase $phase]
}

# REACH PAST COMPRESSION
# Drive of the ramp's last cycle and how far it lies past input P1dB, in dB. The
# envelope tables need drive beyond P1dB, so a ramp that ends less than minimumDb
# past it is an error.
proc pameas::ramp_reach {figures minimumDb} {
    set end [lindex [dict get $figures pin] end]
    set reach [expr {$end - [dict get $figures p1db_in_dbm]}]
    if {$reach < $minimumDb} {
        error "the ramp ends at [format %.2f $end] dBm, [format %.2f $reach] dB past input P1dB, short of $minimumDb dB"
    }
    return [list $end $reach]
}

# PEAK OF A PER-CYCLE LIST OVER A SPAN
proc pameas::peak {values first last} {
    return [tcl::mathfunc::max {*}[lrange $values $first $last]]
}

# LARGEST MOVE OF A PER-CYCLE MEAN
# Signed deviation of largest size from the mean at first, over first to last.
proc pameas::mean_shift {means first last} {
    if {$first < 0 || $last >= [llength $means] || $first > $last} {
        error "span $first to $last lies outside the [llength $means] cycle means"
    }
    set start [lindex $means $first]
    set shift 0.0
    foreach mean [lrange $means $first $last] {
        if {![string is double -strict $mean]} {
            error "cycle mean is not a number: $mean"
        }
        if {abs($mean - $start) > abs($shift)} {
            set shift [expr {$mean - $start}]
        }
    }
    return $shift
}

# LARGEST RATIO OF TWO PER-CYCLE AMPLITUDES
# Largest numerator over denominator, cycle by cycle, from first to last.
# Returns {index ratio}.
proc pameas::largest_ratio {numerator denominator first last} {
    if {[llength $numerator] != [llength $denominator]} {
        error "the two amplitude lists differ in length"
    }
    if {$first < 0 || $last >= [llength $numerator] || $first > $last} {
        error "span $first to $last lies outside the [llength $numerator] cycles"
    }
    set worst -1
    set ratio 0.0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set top [lindex $numerator $cycle]
        set bottom [lindex $denominator $cycle]
        if {![string is double -strict $top] || ![string is double -strict $bottom]} {
            error "amplitude of cycle $cycle is not a number"
        }
        if {$bottom <= 0.0} {
            error "amplitude of cycle $cycle is not positive: $bottom"
        }
        if {$worst < 0 || $top / $bottom > $ratio} {
            set worst $cycle
            set ratio [expr {double($top) / $bottom}]
        }
    }
    return [list $worst $ratio]
}

# WAKE-UP TIME OF A BIAS NODE
# Time after release at which the cycle mean last lies outside a band about the
# mean of the last finalCount cycles. The band is a share of the step from the
# cycle before release, but at least floorVolts.
proc pameas::wake_time {centres means release {share 0.02} {floorVolts 5e-3} {finalCount 20}} {
    if {[llength $centres] != [llength $means]} {
        error "cycle times and means differ in length"
    }
    set before -1
    foreach centre $centres {
        if {$centre > $release} {
            break
        }
        incr before
    }
    if {$before < 0 || [llength $means] - $before - 1 < 2 * $finalCount} {
        error "the run does not cover the release and $finalCount settled cycles after it"
    }
    set final [expr {[tcl::mathop::+ {*}[lrange $means end-[expr {$finalCount - 1}] end]] / double($finalCount)}]
    set start [lindex $means $before]
    set band [expr {max($share * abs($final - $start), $floorVolts)}]
    set settled $release
    foreach centre [lrange $centres [expr {$before + 1}] end] mean [lrange $means [expr {$before + 1}] end] {
        if {abs($mean - $final) > $band} {
            set settled $centre
        }
    }
    return [list [expr {$settled - $release}] [expr {$final - $start}]]
}

# EXTREME FROM A TIME ON
# Largest or smallest of the values whose time is at or after from. A window with
# no samples is an error.
proc pameas::extreme_after {sense times values from} {
    if {$sense ni {max min}} {
        error "extreme_after takes max or min, not $sense"
    }
    if {[llength $times] != [llength $values]} {
        error "time and value vectors differ in length"
    }
    set extreme ""
    foreach time $times value $values {
        if {$time < $from} continue
        if {![string is double -strict $value]} {
            error "value at [format %g $time] s is not a number: $value"
        }
        if {$extreme eq "" ||
            ($sense eq "max" && $value > $extreme) ||
            ($sense eq "min" && $value < $extreme)} {
            set extreme $value
        }
    }
    if {$extreme eq ""} {
        error "no samples from [format %g $from] s on"
    }
    return $extreme
}

# RUNNING MEAN
# Centred mean over width values (odd), narrowed at the ends so that every value
# keeps its own place.
proc pameas::running_mean {values width} {
    if {![string is integer -strict $width] || $width < 1 || $width % 2 == 0} {
        error "running mean width must be an odd whole number, not $width"
    }
    set half [expr {$width / 2}]
    set count [llength $values]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set reach [expr {min($half, $index, $count - 1 - $index)}]
        set part [lrange $values [expr {$index - $reach}] [expr {$index + $reach}]]
        lappend result [expr {[tcl::mathop::+ {*}$part] / double([llength $part])}]
    }
    return $result
}

# CURVES FOR PLOTS
# Rows of {input dBm, output dBm, gain dB, phase deg, PAE %} from the ramp's
# figures, thinned to one row per stepDb of drive.
proc pameas::ramp_curve {figures supplies {stepDb 0.1}} {
    set rows {}
    set lastDb -1e9
    set index 0
    foreach pin [dict get $figures pin] pout [dict get $figures pout] phase [dict get $figures phase] {
        if {$pin >= $lastDb + $stepDb} {
            set drawn 0.0
            foreach supply $supplies {
                lassign $supply volts currents
                set drawn [expr {$drawn + $volts * [lindex $currents $index]}]
            }
            if {$drawn <= 0} {
                error "supplies draw no power at cycle $index"
            }
            set added [expr {1e-3 * (pow(10.0, $pout / 10.0) - pow(10.0, $pin / 10.0))}]
            lappend rows [list $pin $pout [expr {$pout - $pin}] $phase [expr {100.0 * $added / $drawn}]]
            set lastDb $pin
        }
        incr index
    }
    if {[llength $rows] < 2} {
        error "ramp curve has fewer than two rows"
    }
    return $rows
}
