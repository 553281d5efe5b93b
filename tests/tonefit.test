package require pameas
source [file join $casesDir synthetic.tcl]

# KNOWN TONES
# 1 V at +40 deg and 0.5 V at -40 deg, 4 MHz apart, on a 0.1 V offset, fitted
# over a window that holds no whole number of beat periods.
lassign [synthetic::tones 50e-12 24001 0.1 {{834.5e6 1.0 40.0} {838.5e6 0.5 -40.0}}] knownTimes knownValues
set known [pameas::tone_fit $knownTimes $knownValues {834.5e6 838.5e6} 0.13e-6 1.07e-6]

test tonefit-amplitudes {1 V and 0.5 V read 1 V and 0.5 V} -body {
    list [near [lindex [dict get $known tones] 0 0] 1.0 1e-9] [near [lindex [dict get $known tones] 1 0] 0.5 1e-9]
} -result {ok ok}

test tonefit-phase-signs {+40 deg and -40 deg keep their signs} -body {
    list [near [lindex [dict get $known tones] 0 1] 40.0 1e-6] [near [lindex [dict get $known tones] 1 1] -40.0 1e-6]
} -result {ok ok}

test tonefit-factor-two {the tones stand 6.02 dB apart, the offset at 0.1 V, nothing left over} -body {
    set ratio [expr {[lindex [dict get $known tones] 0 0] / [lindex [dict get $known tones] 1 0]}]
    list [near [expr {20.0 * log10($ratio)}] 6.0206 1e-6] [near [dict get $known offset] 0.1 1e-9] \
        [near [dict get $known residual] 0.0 1e-6]
} -result {ok ok ok}

# ONE TONE FAR ABOVE THE OTHERS
# A product 80 dB below a 1 V tone, beside a second harmonic of 0.3 V, over a
# window of no whole period. A plain transform would leak the tone into it.
test tonefit-small-beside-large {a 100 uV product beside a 1 V tone reads 100 uV} -body {
    lassign [synthetic::tones 50e-12 24001 0.0 {{834.5e6 1.0 10.0} {830.5e6 1e-4 -120.0} {1669e6 0.3 0.0}}] times values
    set fit [pameas::tone_fit $times $values {830.5e6 834.5e6 1669e6} 0.2e-6 1.0137e-6]
    list [near [lindex [dict get $fit tones] 0 0] 1e-4 1e-10] [near [lindex [dict get $fit tones] 0 1] -120.0 1e-4] \
        [near [lindex [dict get $fit tones] 1 0] 1.0 1e-9]
} -result {ok ok ok}

# IMD3 OF TWO TONES
# Tones of 1.0 and 0.8 V. The larger product, 0.03 V beside the 1.0 V tone, is
# 30.46 dB below it; the other, 0.004 V beside 0.8 V, is 46.02 dB below.
proc imd3_case {lowerTone upperTone lowerProduct upperProduct} {
    set components [list [list 830.5e6 $lowerProduct 70.0] [list 834.5e6 $lowerTone 30.0] \
                        [list 838.5e6 $upperTone -50.0] [list 842.5e6 $upperProduct -10.0] \
                        {1673e6 0.3 0.0} {826.5e6 0.002 0.0} {2507.5e6 0.05 20.0}]
    lassign [synthetic::tones 50e-12 24001 0.0 $components] times values
    return [pameas::two_tone_fit $times $values 834.5e6 838.5e6 0.2e-6 1.2e-6]
}

test imd3-fit-lower-worse {the lower product larger: -30.46 dBc on the lower side} -body {
    set fit [imd3_case 1.0 0.8 0.03 0.004]
    list [near [dict get $fit dbc] [expr {20.0 * log10(0.03)}] 1e-6] [dict get $fit side] \
        [near [dict get $fit tone] 0.9 1e-9] [near [dict get $fit misfit] 0.0 1e-6]
} -result {ok lower ok ok}

test imd3-fit-upper-worse {the upper product larger: -30.46 dBc on the upper side} -body {
    set fit [imd3_case 0.8 1.0 0.004 0.03]
    list [near [dict get $fit dbc] [expr {20.0 * log10(0.03)}] 1e-6] [dict get $fit side] \
        [near [dict get $fit tone] 0.9 1e-9]
} -result {ok upper ok}

test imd3-fit-against-its-own-tone {0.02 V beside 0.5 V is worse than 0.025 V beside 1 V} -body {
    set fit [imd3_case 0.5 1.0 0.02 0.025]
    list [near [dict get $fit dbc] [expr {20.0 * log10(0.04)}] 1e-6] [dict get $fit side]
} -result {ok lower}

test imd3-pick-both-orders {the worse side wins whichever it is} -body {
    list [pameas::imd3_pick 0.01 1.0 1.0 0.02] [pameas::imd3_pick 0.02 1.0 1.0 0.01]
} -result [list [list [expr {20.0 * log10(0.02)}] upper] [list [expr {20.0 * log10(0.02)}] lower]]

test imd3-pick-no-tone {a missing tone is an error} -body {
    fails {pameas::imd3_pick 0.01 0.0 1.0 0.01} {no lower tone}
} -result ok

test imd3-fit-misfit {a spur outside the fitted products shows as misfit} -body {
    lassign [synthetic::tones 50e-12 24001 0.0 {{834.5e6 1.0 0.0} {838.5e6 1.0 0.0} {900e6 0.2 0.0}}] times values
    set fit [pameas::two_tone_fit $times $values 834.5e6 838.5e6 0.2e-6 1.2e-6]
    expr {[dict get $fit misfit] > 0.1}
} -result 1

# TWO TONES FROM NGSPICE
set caseRaw [file join $workDir two_tone.raw]
set here [pwd]
cd $workDir
exec ngspice -b [file join $casesDir two_tone.sp] > two_tone.log 2>@1
cd $here
set caseWaves [pameas::read_raw $caseRaw]
set caseTimes [pameas::vector $caseWaves time]

test imd3-ngspice-both-sides {ngspice's sources read -30.46 dBc, lower and then upper} -body {
    set lower [pameas::two_tone_fit $caseTimes [pameas::vector $caseWaves v(lower)] 834.5e6 838.5e6 0.1e-6 1e-6]
    set upper [pameas::two_tone_fit $caseTimes [pameas::vector $caseWaves v(upper)] 834.5e6 838.5e6 0.1e-6 1e-6]
    list [near [dict get $lower dbc] -30.4576 1e-3] [dict get $lower side] \
        [near [dict get $upper dbc] -30.4576 1e-3] [dict get $upper side] [near [dict get $lower tone] 0.9 1e-4]
} -result {ok lower ok upper ok}

test tonefit-ngspice-phase {sin phase 30 deg reads -60 deg in cosine phase, -50 deg reads -140} -body {
    set fit [pameas::tone_fit $caseTimes [pameas::vector $caseWaves v(lower)] {834.5e6 838.5e6 830.5e6 842.5e6 1673e6} 0.1e-6 1e-6]
    list [near [lindex [dict get $fit tones] 0 1] -60.0 1e-3] [near [lindex [dict get $fit tones] 1 1] -140.0 1e-3]
} -result {ok ok}

# BROKEN INPUTS
test tonefit-truncated-raw {a two-tone raw file cut short is an error} -body {
    set cut [file join $workDir two_tone_cut.raw]
    synthetic::truncate $caseRaw $cut 0.7
    fails {pameas::read_raw $cut} {*truncated*}
} -result ok

test tonefit-short-waveform {a waveform that ends inside the window is an error} -body {
    set count [expr {[llength $caseTimes] * 2 / 3}]
    fails {pameas::two_tone_fit [lrange $caseTimes 0 $count] [lrange [pameas::vector $caseWaves v(lower)] 0 $count] \
               834.5e6 838.5e6 0.1e-6 1e-6} {the waveform ends at *}
} -result ok

test tonefit-late-start {a waveform that starts inside the window is an error} -body {
    fails {pameas::tone_fit [lrange $knownTimes 4000 end] [lrange $knownValues 4000 end] {834.5e6 838.5e6} 0.13e-6 1.07e-6} \
        {the waveform starts at *}
} -result ok

test tonefit-garbled-sample {a sample that is not a number is an error} -body {
    set values [lreplace $knownValues 5000 5000 nan]
    fails {pameas::tone_fit $knownTimes $values {834.5e6 838.5e6} 0.13e-6 1.07e-6} {sample 5000 is not a number*}
} -result ok

test tonefit-uneven-grid {samples off a uniform grid are an error} -body {
    set times [lreplace $knownTimes 6000 6000 [expr {[lindex $knownTimes 6000] + 20e-12}]]
    fails {pameas::tone_fit $times $knownValues {834.5e6 838.5e6} 0.13e-6 1.07e-6} {*uniform grid*}
} -result ok

test tonefit-inseparable {two tones 1 MHz apart over 0.5 us, or listed twice, cannot be told apart} -body {
    list [fails {pameas::tone_fit $knownTimes $knownValues {834.5e6 835.5e6} 0.2e-6 0.7e-6} {*closer than the window can separate*}] \
        [fails {pameas::tone_fit $knownTimes $knownValues {834.5e6 838.5e6 834.5e6} 0.2e-6 0.7e-6} {*closer than the window can separate*}]
} -result {ok ok}

test tonefit-aliased {a tone at the 20 GHz sample rate is the offset again, and an error} -body {
    fails {pameas::tone_fit $knownTimes $knownValues {834.5e6 20e9} 0.13e-6 1.07e-6} {*cannot separate*}
} -result ok

test tonefit-lengths-differ {time and value vectors of unequal length are an error} -body {
    fails {pameas::tone_fit $knownTimes [lrange $knownValues 1 end] {834.5e6} 0.13e-6 1.07e-6} {*differ in length*}
} -result ok

# INTERPOLATION
test interpolate-parabola {2x^2 - 3x + 1 through three points reads exactly between them} -body {
    set xs {10.9 9.3 10.2}
    set ys [lmap x $xs {expr {2.0 * $x * $x - 3.0 * $x + 1.0}}]
    near [pameas::interpolate_three $xs $ys 10.4] [expr {2.0 * 10.4 * 10.4 - 3.0 * 10.4 + 1.0}] 1e-9
} -result ok

test interpolate-outside {a target outside the three points is an error, never an extrapolation} -body {
    list [fails {pameas::interpolate_three {9.3 10.2 10.9} {-35.9 -32.0 -27.9} 11.0} {*outside*}] \
        [fails {pameas::interpolate_three {9.3 10.2 10.9} {-35.9 -32.0 -27.9} 9.2} {*outside*}]
} -result {ok ok}

test interpolate-garbled {a repeated point or a missing one is an error} -body {
    list [fails {pameas::interpolate_three {9.3 9.3 10.9} {-35.9 -32.0 -27.9} 10.0} {*share*}] \
        [fails {pameas::interpolate_three {9.3 10.9} {-35.9 -27.9} 10.0} {*three points*}]
} -result {ok ok}
