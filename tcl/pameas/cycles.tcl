namespace eval pameas {
    variable pi [expr {acos(-1.0)}]
}

# SAMPLES PER CARRIER CYCLE
proc pameas::samples_per_cycle {step frequency} {
    set exact [expr {1.0 / ($frequency * $step)}]
    set count [expr {int(round($exact))}]
    if {$count < 8 || abs($exact - $count) > 1e-4 * $count} {
        error "time step [format %g $step] is not a whole fraction (at least 1/8) of the carrier period"
    }
    return $count
}

# PER-CYCLE FUNDAMENTAL
# For each whole carrier cycle: centre time, amplitude and phase (degrees) of the
# fundamental, and the cycle's mean, maximum and minimum. The phase is that of
# A*cos(w*t + phase), so a lagging output reads negative.
proc pameas::cycles {times values frequency} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "time and value vectors differ in length"
    }
    set step [time_step $times]
    set perCycle [samples_per_cycle $step $frequency]
    set omega [expr {2.0 * $pi * $frequency}]

    set total [expr {[llength $values] / $perCycle}]
    set centre {}
    set amplitude {}
    set phase {}
    set mean {}
    set maximum {}
    set minimum {}
    for {set cycle 0} {$cycle < $total} {incr cycle} {
        set first [expr {$cycle * $perCycle}]
        set chunk [lrange $values $first [expr {$first + $perCycle - 1}]]
        set stamps [lrange $times $first [expr {$first + $perCycle - 1}]]
        set inPhase 0.0
        set quadrature 0.0
        set sum 0.0
        foreach value $chunk time $stamps {
            set angle [expr {$omega * $time}]
            set inPhase [expr {$inPhase + $value * cos($angle)}]
            set quadrature [expr {$quadrature + $value * sin($angle)}]
            set sum [expr {$sum + $value}]
        }
        set inPhase [expr {2.0 * $inPhase / $perCycle}]
        set quadrature [expr {2.0 * $quadrature / $perCycle}]
        lappend centre [expr {[lindex $times $first] + 0.5 * $perCycle * $step}]
        lappend amplitude [expr {hypot($inPhase, $quadrature)}]
        lappend phase [expr {atan2(-$quadrature, $inPhase) * 180.0 / $pi}]
        lappend mean [expr {$sum / $perCycle}]
        lappend maximum [tcl::mathfunc::max {*}$chunk]
        lappend minimum [tcl::mathfunc::min {*}$chunk]
    }
    if {$total < 1} {
        error "waveform is shorter than one carrier cycle"
    }
    return [dict create time $centre amplitude $amplitude phase $phase \
                mean $mean maximum $maximum minimum $minimum]
}

# SAMPLE-BY-SAMPLE DIFFERENCE
proc pameas::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "vectors differ in length"
    }
    return [lmap a $first b $second {expr {$a - $b}}]
}

# PHASE DIFFERENCE, UNWRAPPED
proc pameas::phase_difference {output input} {
    set result {}
    set previous ""
    foreach a $output b $input {
        set delta [expr {$a - $b}]
        set delta [expr {$delta - 360.0 * round($delta / 360.0)}]
        if {$previous ne ""} {
            set delta [expr {$delta - 360.0 * round(($delta - $previous) / 360.0)}]
        }
        lappend result $delta
        set previous $delta
    }
    return $result
}

# POWER FROM AMPLITUDE
# Available power of a source of open-circuit amplitude A behind R is A^2/(8R).
proc pameas::dbm_delivered {amplitude resistance} {
    if {$amplitude <= 0} {
        return -999.0
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}

proc pameas::dbm_available {amplitude resistance} {
    if {$amplitude <= 0} {
        return -999.0
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (8.0 * $resistance) / 1e-3)}]
}

# PER-CYCLE MEAN AND EXTREMES
# Cheaper than cycles where the fundamental is not wanted.
proc pameas::cycle_stats {values perCycle} {
    set mean {}
    set maximum {}
    set minimum {}
    set total [expr {[llength $values] / $perCycle}]
    for {set cycle 0} {$cycle < $total} {incr cycle} {
        set first [expr {$cycle * $perCycle}]
        set chunk [lrange $values $first [expr {$first + $perCycle - 1}]]
        lappend mean [expr {[tcl::mathop::+ {*}$chunk] / double($perCycle)}]
        lappend maximum [tcl::mathfunc::max {*}$chunk]
        lappend minimum [tcl::mathfunc::min {*}$chunk]
    }
    return [dict create mean $mean maximum $maximum minimum $minimum]
}

# DROP THE FIRST CYCLES OF EVERY LIST IN A TABLE
proc pameas::trimmed {table first} {
    dict map {key values} $table {lrange $values $first end}
}

# SUPPLY VOLTS AND PER-CYCLE MEAN CURRENT
# pairs is a list of supply node and source name; the source's current is negated
# so that drawn power is positive.
proc pameas::supply_means {raw pairs perCycle first} {
    set supplies {}
    foreach {supply source} $pairs {
        set volts [lindex [vector $raw v($supply)] 0]
        set drawn [lmap value [vector $raw i($source)] {expr {-$value}}]
        lappend supplies [list $volts [dict get [trimmed [cycle_stats $drawn $perCycle] $first] mean]]
    }
    return $supplies
}
