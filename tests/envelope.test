package require pameas

# PHASE WRAP
test wrap-inside {a phase inside +-180 deg is kept} -body {
    list [pameas::wrap_degrees 0.5] [pameas::wrap_degrees -179.5]
} -result {0.5 -179.5}

test wrap-both-signs {190 deg reads -170 deg and -190 deg reads 170 deg} -body {
    list [near [pameas::wrap_degrees 190.0] -170.0 1e-9] [near [pameas::wrap_degrees -190.0] 170.0 1e-9]
} -result {ok ok}

test wrap-turns {whole turns are removed} -body {
    list [near [pameas::wrap_degrees 725.0] 5.0 1e-9] [near [pameas::wrap_degrees -1075.0] 5.0 1e-9]
} -result {ok ok}

test wrap-garbled {a phase that is not a number is an error} -body {
    fails {pameas::wrap_degrees 12x} {phase is not a number*}
} -result ok

# MODEL ERRORS
test model-errors-both-signs {a model 0.3 dB and 1.2 deg over or under reads the same errors} -body {
    lassign [pameas::model_errors 20.0 -106.0 20.3 -104.8] gainHigh phaseHigh
    lassign [pameas::model_errors 20.0 -106.0 19.7 -107.2] gainLow phaseLow
    list [near $gainHigh 0.3 1e-9] [near $phaseHigh 1.2 1e-9] [near $gainLow 0.3 1e-9] [near $phaseLow 1.2 1e-9]
} -result {ok ok ok ok}

test model-errors-wrap {179 deg against -179 deg is 2 deg apart, not 358} -body {
    lassign [pameas::model_errors 20.0 179.0 20.0 -179.0] gainError phaseError
    list [near $gainError 0.0 1e-12] [near $phaseError 2.0 1e-9]
} -result {ok ok}

test model-errors-factor-two {a model at twice the voltage gain is 6.02 dB off} -body {
    lassign [pameas::model_errors [expr {20.0 * log10(10.0)}] 0.0 [expr {20.0 * log10(20.0)}] 0.0] gainError
    near $gainError 6.0206 1e-4
} -result ok

test model-errors-garbled {a gain that is not a number is an error} -body {
    fails {pameas::model_errors nan 0.0 20.0 0.0} {gain or phase is not a number*}
} -result ok

# SETTLED GAIN AND PHASE
# Cosines of known amplitude and phase, 32 samples a cycle.
proc cosine_cycles {amplitude phaseDeg cycles} {
    set pi [expr {acos(-1.0)}]
    set frequency 836.5e6
    set step [expr {1.0 / ($frequency * 32)}]
    set times {}
    set values {}
    for {set index 0} {$index < 32 * $cycles} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$amplitude * cos(2.0 * $pi * $frequency * $time + $phaseDeg * $pi / 180.0)}]
    }
    return [pameas::cycles $times $values $frequency]
}

test settled-lag {0.4 V lagging 0.2 V by 40 deg reads 6.02 dB and -40 deg} -body {
    set figures [pameas::settled [cosine_cycles 0.2 10.0 30] [cosine_cycles 0.4 -30.0 30] 20]
    list [near [dict get $figures gain_db] 6.0206 1e-3] [near [dict get $figures phase_deg] -40.0 1e-3]
} -result {ok ok}

test settled-lead {0.1 V leading 0.2 V by 40 deg reads -6.02 dB and +40 deg} -body {
    set figures [pameas::settled [cosine_cycles 0.2 10.0 30] [cosine_cycles 0.1 50.0 30] 20]
    list [near [dict get $figures gain_db] -6.0206 1e-3] [near [dict get $figures phase_deg] 40.0 1e-3]
} -result {ok ok}

test settled-wrap {an output at 170 deg against a source at -170 deg reads -20 deg} -body {
    set figures [pameas::settled [cosine_cycles 0.2 -170.0 30] [cosine_cycles 0.2 170.0 30] 20]
    near [dict get $figures phase_deg] -20.0 1e-3
} -result ok

test settled-last-cycles {only the last cycles count} -body {
    set early [cosine_cycles 0.3 0.0 10]
    set late [cosine_cycles 0.6 0.0 20]
    set output [dict map {key values} $early {concat $values [dict get $late $key]}]
    set source [cosine_cycles 0.3 0.0 30]
    list [near [dict get [pameas::settled $source $output 20] gain_db] 6.0206 1e-3] \
        [near [dict get [pameas::settled $source $output 5 25] gain_db] 0.0 1e-3]
} -result {ok ok}

test settled-truncated {a waveform shorter than the window is an error} -body {
    fails {pameas::settled [cosine_cycles 0.2 0.0 10] [cosine_cycles 0.2 0.0 10] 20} {*fewer than the 20 wanted}
} -result ok

test settled-unequal {source and output of different lengths are an error} -body {
    fails {pameas::settled [cosine_cycles 0.2 0.0 30] [cosine_cycles 0.2 0.0 25] 20} {*different numbers of cycles}
} -result ok

# TONE EXTRACTION
# Complex envelopes built from known bins over one period.
proc spectrum {levels count} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set i 0.0
        set q 0.0
        foreach {bin amplitude phaseDeg} $levels {
            set angle [expr {2.0 * $pi * $bin * $index / $count + $phaseDeg * $pi / 180.0}]
            set i [expr {$i + $amplitude * cos($angle)}]
            set q [expr {$q + $amplitude * sin($angle)}]
        }
        lappend samples [list $i $q]
    }
    return $samples
}

test tones-known {bins of known amplitude and phase of both signs are read back} -body {
    set levels [pameas::tones [spectrum {1 0.5 30.0 -1 0.25 -60.0} 64] 64 {1 -1 3}]
    lassign [dict get $levels 1] a1 p1
    lassign [dict get $levels -1] a2 p2
    list [near $a1 0.5 1e-12] [near $p1 30.0 1e-9] [near $a2 0.25 1e-12] [near $p2 -60.0 1e-9] \
        [near [lindex [dict get $levels 3] 0] 0.0 1e-12]
} -result {ok ok ok ok ok}

test imd3-tones-lower-worse {a lower product of 0.02 against tones of 1 reads -33.98 dBc, lower} -body {
    lassign [pameas::imd3_tones [spectrum {1 1.0 0 -1 1.0 0 3 0.01 0 -3 0.02 0} 128] 128] tone dbc side
    list [near $tone 1.0 1e-12] [near $dbc -33.979 1e-3] $side
} -result {ok ok lower}

test imd3-tones-upper-worse {the same products swapped read the same, upper} -body {
    lassign [pameas::imd3_tones [spectrum {1 1.0 0 -1 1.0 0 3 0.02 0 -3 0.01 0} 128] 128] tone dbc side
    list [near $dbc -33.979 1e-3] $side
} -result {ok upper}

test imd3-tones-factor-two {doubling both products adds 6.02 dB} -body {
    lassign [pameas::imd3_tones [spectrum {1 1.0 0 -1 1.0 0 3 0.04 0 -3 0.02 0} 128] 128] tone dbc
    near $dbc -27.959 1e-3
} -result ok

test imd3-tones-each-side {each product is taken against its own tone} -body {
    lassign [pameas::imd3_tones [spectrum {1 0.5 0 -1 1.0 0 3 0.01 0 -3 0.01 0} 128] 128] tone dbc side
    list [near $dbc -33.979 1e-3] $side
} -result {ok upper}

test imd3-tones-truncated {samples short of one whole period are an error} -body {
    fails {pameas::imd3_tones [lrange [spectrum {1 1.0 0 -1 1.0 0} 128] 0 99] 128} {100 envelope samples, not the 128*}
} -result ok

test two-tone-drive-clean {the drive holds two tones of the amplitude asked and no product} -body {
    lassign [pameas::imd3_tones [pameas::two_tone_drive 0.3 256] 256] tone dbc
    list [near $tone 0.3 1e-12] [expr {$dbc < -200}]
} -result {ok 1}

# SAMPLE FILES
test samples-round-trip {samples written are read back exactly} -body {
    set path [file join $workDir round.samples]
    pameas::write_samples $path {{0.125 -0.5} {1e-3 2.0}}
    set back [pameas::read_samples $path]
    list [near [lindex $back 0 1] -0.5 0] [near [lindex $back 1 0] 1e-3 1e-18]
} -result {ok ok}

test samples-garbled {a line that is not two numbers is an error} -body {
    set path [file join $workDir garbled.samples]
    set channel [open $path w]
    puts $channel "0.1 0.2\n0.3 nan\n"
    close $channel
    fails {pameas::read_samples $path} {garbled sample*line 2*}
} -result ok

test samples-empty {a file with no samples is an error} -body {
    set path [file join $workDir empty.samples]
    close [open $path w]
    fails {pameas::read_samples $path} {no samples*}
} -result ok

test samples-missing {a missing file is an error} -body {
    fails {pameas::read_samples [file join $workDir nothing.samples]} {couldn't open*}
} -result ok
