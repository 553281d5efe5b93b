namespace eval pameas {}

# PHASE WRAP
# Into the interval [-180, 180).
proc pameas::wrap_degrees {degrees} {
    if {![finite $degrees]} {
        error "phase is not a number: $degrees"
    }
    return [expr {$degrees - 360.0 * floor($degrees / 360.0 + 0.5)}]
}

# FINITE NUMBER
# Tcl reads nan and inf as doubles, so they are refused here.
proc pameas::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} result]} {
        return 0
    }
    return $result
}

# SETTLED GAIN AND PHASE
# source and output are per-cycle tables from cycles. Gain (dB, voltage ratio of
# the load to the open-circuit source) and phase (degrees, wrapped) over the last
# count whole cycles, or over the count cycles that end skip cycles earlier.
proc pameas::settled {source output count {skip 0}} {
    set total [llength [dict get $source amplitude]]
    if {$total != [llength [dict get $output amplitude]]} {
        error "source and output hold different numbers of cycles"
    }
    set last [expr {$total - 1 - $skip}]
    set first [expr {$last - $count + 1}]
    if {$count < 1 || $first < 0} {
        error "the waveform holds $total cycles, fewer than the [expr {$count + $skip}] wanted"
    }
    set inputs [lrange [dict get $source amplitude] $first $last]
    set outputs [lrange [dict get $output amplitude] $first $last]
    set shifts [phase_difference [lrange [dict get $output phase] $first $last] \
                    [lrange [dict get $source phase] $first $last]]
    set input [expr {[tcl::mathop::+ {*}$inputs] / double($count)}]
    set output [expr {[tcl::mathop::+ {*}$outputs] / double($count)}]
    if {$input <= 0 || $output <= 0} {
        error "no signal in the last $count cycles"
    }
    set shift [expr {[tcl::mathop::+ {*}$shifts] / double($count)}]
    return [dict create gain_db [expr {20.0 * log10($output / $input)}] \
                phase_deg [wrap_degrees $shift] input $input output $output]
}

# MODEL AGAINST TRANSISTORS
# Absolute gain difference (dB) and absolute phase difference (deg), the phase
# difference wrapped to +-180 deg before its size is taken.
proc pameas::model_errors {transistorGain transistorPhase modelGain modelPhase} {
    foreach value [list $transistorGain $transistorPhase $modelGain $modelPhase] {
        if {![finite $value]} {
            error "gain or phase is not a number: $value"
        }
    }
    return [list [expr {abs($transistorGain - $modelGain)}] \
                [expr {abs([wrap_degrees [expr {$transistorPhase - $modelPhase}]])}]]
}

# TABLE FILE FOR THE MODEL
# table is a dict: boost (the forced boost of each level, uA), tau_ns, gain (boost
# current per detector current) and rows of {input amplitude, settled detector
# current in uA, then output amplitude and phase at each level}.
proc pameas::write_table {path table {comment ""}} {
    set levels [dict get $table boost]
    set rows [dict get $table rows]
    foreach row $rows {
        if {[llength $row] != 2 + 2 * [llength $levels]} {
            error "a table row holds [llength $row] numbers, not [expr {2 + 2 * [llength $levels]}]: $row"
        }
    }
    set channel [open $path w]
    foreach line [split $comment \n] {
        if {$line ne ""} {
            puts $channel "# $line"
        }
    }
    puts $channel "rows [llength $rows]"
    puts $channel "levels [llength $levels]"
    puts $channel "boost [join [lmap level $levels {format %.6e $level}]]"
    puts $channel [format "tau_ns %.6f" [dict get $table tau_ns]]
    puts $channel [format "gain %.6f" [dict get $table gain]]
    foreach row $rows {
        set line [format "%.9e %.6e" {*}[lrange $row 0 1]]
        foreach {y p} [lrange $row 2 end] {
            append line [format " %.9e %.6f" $y $p]
        }
        puts $channel $line
    }
    close $channel
}

# MEMORYLESS TABLE
# One level, as a table of {input amplitude, output amplitude, phase} rows reads.
proc pameas::memoryless_table {rows} {
    return [dict create boost {0.0} tau_ns 0.0 gain 1.0 \
                rows [lmap row $rows {list [lindex $row 0] 0.0 [lindex $row 1] [lindex $row 2]}]]
}

# ENVELOPE SAMPLE FILES
# One complex sample "i q" a line.
proc pameas::write_samples {path samples} {
    set channel [open $path w]
    foreach sample $samples {
        puts $channel [format "%.15e %.15e" {*}$sample]
    }
    close $channel
}

# A response line carries the boost state as a third number.
proc pameas::read_samples {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] ni {2 3}} {
            error "garbled sample in $path, line $number: $line"
        }
        foreach value $line {
            if {![finite $value]} {
                error "garbled sample in $path, line $number: $line"
            }
        }
        lappend samples $line
    }
    if {[llength $samples] == 0} {
        error "no samples in $path"
    }
    return $samples
}

# CONSTANT DRIVE
# count samples of one complex amplitude.
proc pameas::constant_drive {amplitude {count 1}} {
    return [lrepeat $count [list $amplitude 0.0]]
}

# TWO-TONE DRIVE
# Two tones of amplitude a each, at -1 and +1 times the base frequency, sampled
# count times over one period of the base. The base is half the tone spacing, so
# that period spans two beat periods.
proc pameas::two_tone_drive {amplitude count} {
    variable pi
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * $pi * $index / $count}]
        lappend samples [list [expr {2.0 * $amplitude * cos($angle)}] 0.0]
    }
    return $samples
}

# TONE EXTRACTION
# Complex amplitude of each bin of samples that span exactly one period of the
# base frequency. Returns a dict of bin to {amplitude phase-in-degrees}.
proc pameas::tones {samples count bins} {
    variable pi
    if {[llength $samples] != $count} {
        error "[llength $samples] envelope samples, not the $count of one whole period"
    }
    set result {}
    foreach bin $bins {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach sample $samples {
            lassign $sample i q
            set angle [expr {-2.0 * $pi * $bin * $index / $count}]
            set real [expr {$real + $i * cos($angle) - $q * sin($angle)}]
            set imaginary [expr {$imaginary + $i * sin($angle) + $q * cos($angle)}]
            incr index
        }
        dict set result $bin [list [expr {hypot($real, $imaginary) / $count}] \
                                  [expr {atan2($imaginary, $real) * 180.0 / $pi}]]
    }
    return $result
}

# TWO-TONE IMD3
# The tones are bins -1 and +1 and the third-order products bins -3 and +3.
# Returns {mean tone amplitude, imd3 in dBc, the worse side}, as imd3_pick picks.
proc pameas::imd3_tones {samples count} {
    set levels [tones $samples $count {-3 -1 1 3}]
    set amplitudes [lmap bin {-3 -1 1 3} {lindex [dict get $levels $bin] 0}]
    lassign [imd3_pick {*}$amplitudes] dbc side
    set mean [expr {0.5 * ([lindex $amplitudes 1] + [lindex $amplitudes 2])}]
    return [list $mean $dbc $side]
}
