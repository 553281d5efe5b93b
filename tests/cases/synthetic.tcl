namespace eval synthetic {
    variable frequency 836.5e6
    variable perCycle 32
    variable pi [expr {acos(-1.0)}]
}

proc synthetic::write_raw {path names columns} {
    set points [llength [lindex $columns 0]]
    set channel [open $path wb]
    puts -nonewline $channel "Title: synthetic case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    puts -nonewline $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        set kind [expr {$name eq "time" ? "time" : "voltage"}]
        puts -nonewline $channel "\t$index\t$name\t$kind\n"
        incr index
    }
    puts -nonewline $channel "Binary:\n"
    set flat {}
    for {set row 0} {$row < $points} {incr row} {
        foreach column $columns {
            lappend flat [lindex $column $row]
        }
    }
    puts -nonewline $channel [binary format q* $flat]
    close $channel
}

# RAPP-LIMITED RAMP
# Source open-circuit amplitude rises linearly in dB from startDbm to stopDbm of
# available power into 50 ohm. Output amplitude K*Vs/(1+u^6)^(1/6) with
# u = K*Vs/saturation (Rapp, smoothness 3), output phase phaseMax*u^2/(1+u^2)
# degrees. A saturation of 0 gives a linear amplifier that never compresses. The
# supply draws a fixed current.
proc synthetic::ramp {path gain saturation phaseMax startDbm stopDbm cycles supplyAmps} {
    variable frequency
    variable perCycle
    variable pi
    set step [expr {1.0 / ($frequency * $perCycle)}]
    set total [expr {$cycles * $perCycle}]
    set times {}
    set source {}
    set output {}
    set supply {}
    for {set index 0} {$index < $total} {incr index} {
        set time [expr {$index * $step}]
        set dbm [expr {$startDbm + ($stopDbm - $startDbm) * $time / ($total * $step)}]
        set amplitude [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
        set drive [expr {$gain * $amplitude}]
        if {$saturation > 0} {
            set u [expr {$drive / $saturation}]
            set magnitude [expr {$drive / pow(1.0 + pow($u, 6), 1.0 / 6.0)}]
            set phase [expr {$phaseMax * $u * $u / (1.0 + $u * $u)}]
        } else {
            set magnitude $drive
            set phase 0.0
        }
        set angle [expr {2.0 * $pi * $frequency * $time}]
        lappend times $time
        lappend source [expr {$amplitude * cos($angle)}]
        lappend output [expr {$magnitude * cos($angle + $phase * $pi / 180.0)}]
        lappend supply $supplyAmps
    }
    write_raw $path {time v(source) v(rfout) i(vpa)} [list $times $source $output $supply]
}

# TRUNCATED COPY
# Keeps the header and part of the binary block, as a run that died would leave it.
proc synthetic::truncate {from to keepFraction} {
    set channel [open $from rb]
    set content [read $channel]
    close $channel
    set keep [expr {int([string length $content] * $keepFraction)}]
    set channel [open $to wb]
    puts -nonewline $channel [string range $content 0 [expr {$keep - 1}]]
    close $channel
}

# SUM OF TONES
# Samples at step from time zero of offset plus each {frequency amplitude phase}
# as amplitude*cos(2*pi*frequency*t + phase), the phase in degrees. Returns
# {times values}.
proc synthetic::tones {step count offset components} {
    variable pi
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        set value $offset
        foreach component $components {
            lassign $component frequency amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
