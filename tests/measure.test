package require pameas
source [file join $casesDir synthetic.tcl]

# KNOWN SINES FROM NGSPICE
set sinesRaw [file join $workDir sines.raw]
set here [pwd]
cd $workDir
exec ngspice -b [file join $casesDir sines.sp] > sines.log 2>@1
cd $here

set sines [pameas::read_raw $sinesRaw]
set stamps [pameas::vector $sines time]
set leading [pameas::cycles $stamps [pameas::vector $sines v(a)] 836.5e6]
set lagging [pameas::cycles $stamps [pameas::vector $sines b] 836.5e6]

test sine-amplitude {0.5 V sine reads 0.5 V in every cycle} -body {
    near [tcl::mathfunc::min {*}[dict get $leading amplitude]] 0.5 1e-3
} -result ok

test sine-phase-positive {sin phase +40 deg reads -50 deg in cosine phase} -body {
    near [lindex [dict get $leading phase] 100] -50.0 0.05
} -result ok

test sine-phase-negative {sin phase -40 deg reads -130 deg} -body {
    near [lindex [dict get $lagging phase] 100] -130.0 0.05
} -result ok

test sine-phase-difference-sign {a leads b by 80 deg, b lags a by 80 deg} -body {
    set ahead [lindex [pameas::phase_difference [dict get $leading phase] [dict get $lagging phase]] 50]
    set behind [lindex [pameas::phase_difference [dict get $lagging phase] [dict get $leading phase]] 50]
    list [near $ahead 80.0 0.05] [near $behind -80.0 0.05]
} -result {ok ok}

test sine-gain-factor-two {a is twice b, so 6.02 dB} -body {
    set ratio [expr {[lindex [dict get $leading amplitude] 10] / [lindex [dict get $lagging amplitude] 10]}]
    near [expr {20.0 * log10($ratio)}] 6.0206 0.01
} -result ok

test sine-power {0.5 V across 50 ohm is 3.98 dBm delivered, -2.04 dBm available} -body {
    list [near [pameas::dbm_delivered 0.5 50] 3.979 0.001] [near [pameas::dbm_available 0.5 50] -2.041 0.001]
} -result {ok ok}

test sine-mean-extremes {mean near 0, max and min near the amplitude} -body {
    list [near [lindex [dict get $leading mean] 20] 0.0 1e-3] \
        [near [lindex [dict get $leading maximum] 20] 0.5 5e-3] \
        [near [lindex [dict get $leading minimum] 20] -0.5 5e-3]
} -result {ok ok ok}

# BROKEN INPUTS
test missing-node {a node the file lacks is an error, not zeros} -body {
    fails {pameas::vector $sines v(nowhere)} {*missing*}
} -result ok

test truncated-file {a raw file cut short is an error} -body {
    set cut [file join $workDir truncated.raw]
    synthetic::truncate $sinesRaw $cut 0.6
    fails {pameas::read_raw $cut} {*truncated*}
} -result ok

test garbled-header {a header without its counts is an error} -body {
    set bad [file join $workDir garbled.raw]
    set channel [open $bad wb]
    puts -nonewline $channel "Title: x\nVariables:\nBinary:\n"
    close $channel
    fails {pameas::read_raw $bad} {*garbled*}
} -result ok

test missing-file {a raw file that is not there is an error} -body {
    fails {pameas::read_raw [file join $workDir absent.raw]} {*does not exist*}
} -result ok

test off-grid-step {a time step off the carrier grid is an error} -body {
    fails {pameas::samples_per_cycle 3.735e-11 836.5e6} {*whole fraction*}
} -result ok

# RAMP WITH A KNOWN COMPRESSION POINT
# Rapp limiter of smoothness 3 compresses 1 dB at u = (10^0.3 - 1)^(1/6).
set onset [expr {pow(pow(10.0, 0.3) - 1.0, 1.0 / 6.0)}]
set gainFactor 5.0
set saturation 1.0
set expectedOutAmplitude [expr {$saturation * $onset * pow(10.0, -0.05)}]
set expectedP1db [pameas::dbm_delivered $expectedOutAmplitude 50]
set expectedInAmplitude [expr {$onset * $saturation / $gainFactor}]
set expectedIn [pameas::dbm_available $expectedInAmplitude 50]

proc ramp_case {name gainFactor saturation phaseMax supplyAmps} {
    global workDir
    set path [file join $workDir $name.raw]
    synthetic::ramp $path $gainFactor $saturation $phaseMax -30.0 0.0 600 $supplyAmps
    set raw [pameas::read_raw $path]
    set stamps [pameas::vector $raw time]
    set source [pameas::cycles $stamps [pameas::vector $raw v(source)] 836.5e6]
    set output [pameas::cycles $stamps [pameas::vector $raw v(rfout)] 836.5e6]
    set supply [pameas::cycles $stamps [pameas::vector $raw i(vpa)] 836.5e6]
    return [pameas::ramp_figures $source $output [list [list 3.3 [dict get $supply mean]]] 50 50 -20.0]
}

set lagRamp [ramp_case lag $gainFactor $saturation -10.0 0.04]
set leadRamp [ramp_case lead $gainFactor $saturation 10.0 0.04]

test ramp-p1db {output P1dB of a Rapp limiter} -body {
    near [dict get $lagRamp p1db_dbm] $expectedP1db 0.1
} -result ok

test ramp-input-p1db {input P1dB of a Rapp limiter} -body {
    near [dict get $lagRamp p1db_in_dbm] $expectedIn 0.15
} -result ok

test ramp-small-signal-gain {a voltage gain of 5 reads 20.0 dB (available input power counts 4x)} -body {
    near [dict get $lagRamp gain_small_db] [expr {20.0 * log10(2.0 * $gainFactor)}] 0.05
} -result ok

test ramp-gain-factor-two {doubling the gain moves input P1dB down 6.02 dB and keeps output P1dB} -body {
    set double [ramp_case double [expr {2.0 * $gainFactor}] $saturation -10.0 0.04]
    list [near [expr {[dict get $lagRamp p1db_in_dbm] - [dict get $double p1db_in_dbm]}] 6.02 0.1] \
        [near [dict get $double p1db_dbm] [dict get $lagRamp p1db_dbm] 0.05]
} -result {ok ok}

# phase runs phaseMax*u^2/(1+u^2) from -20 dBm up to P1dB
set uStart [expr {$gainFactor * sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, -2.0)) / $saturation}]
set expectedAmpm [expr {10.0 * ($onset * $onset / (1.0 + $onset * $onset) - $uStart * $uStart / (1.0 + $uStart * $uStart))}]

test ramp-ampm-lag {AM-PM of a lagging phase is its peak-to-peak size} -body {
    near [dict get $lagRamp ampm_deg] $expectedAmpm 0.1
} -result ok

test ramp-ampm-lead {AM-PM of a leading phase is the same size} -body {
    near [dict get $leadRamp ampm_deg] $expectedAmpm 0.1
} -result ok

test ramp-phase-sign {the phase falls for a lag and rises for a lead} -body {
    set first [dict get $lagRamp first]
    set last [dict get $lagRamp last]
    set lagMove [expr {[lindex [dict get $lagRamp phase] $last] - [lindex [dict get $lagRamp phase] $first]}]
    set leadMove [expr {[lindex [dict get $leadRamp phase] $last] - [lindex [dict get $leadRamp phase] $first]}]
    list [expr {$lagMove < -1.0}] [expr {$leadMove > 1.0}]
} -result {1 1}

test ramp-pae {PAE from output, available input and a fixed 40 mA at 3.3 V} -body {
    set out [expr {1e-3 * pow(10.0, [dict get $lagRamp p1db_dbm] / 10.0)}]
    set in [expr {1e-3 * pow(10.0, [dict get $lagRamp p1db_in_dbm] / 10.0)}]
    near [dict get $lagRamp pae_pct] [expr {100.0 * ($out - $in) / (3.3 * 0.04)}] 0.05
} -result ok

test ramp-curve-columns {curve rows rise 0.1 dB apart, gain is output over input, PAE as at P1dB} -body {
    set supply [list [list 3.3 [lrepeat [llength [dict get $lagRamp pin]] 0.04]]]
    set rows [pameas::ramp_curve $lagRamp $supply]
    set steps [lmap a [lrange $rows 0 end-1] b [lrange $rows 1 end] {expr {[lindex $b 0] - [lindex $a 0] >= 0.1}}]
    set gains [lmap row $rows {expr {abs([lindex $row 2] - ([lindex $row 1] - [lindex $row 0])) < 1e-12}}]
    set near1db {}
    foreach row $rows {
        if {[lindex $row 0] <= [dict get $lagRamp p1db_in_dbm]} {
            set near1db $row
        }
    }
    set out [expr {1e-3 * pow(10.0, [lindex $near1db 1] / 10.0)}]
    set in [expr {1e-3 * pow(10.0, [lindex $near1db 0] / 10.0)}]
    list [lsort -unique $steps] [lsort -unique $gains] [near [lindex $near1db 4] [expr {100.0 * ($out - $in) / (3.3 * 0.04)}] 1e-9] \
        [near [lindex $near1db 4] [dict get $lagRamp pae_pct] 0.5]
} -result {1 1 ok ok}

test ramp-curve-no-supply {a supply that draws nothing is an error} -body {
    fails {pameas::ramp_curve $lagRamp [list [list 3.3 [lrepeat [llength [dict get $lagRamp pin]] 0.0]]]} {*draw no power*}
} -result ok

test ramp-never-compresses {a linear ramp is an error, never a figure} -body {
    fails {ramp_case linear $gainFactor 0 0.0 0.04} {*never compresses*}
} -result ok

test ramp-compresses-early {input P1dB below the -20 dBm span start is an error} -body {
    fails {ramp_case early [expr {100.0 * $gainFactor}] $saturation 0.0 0.04} {*below the -20*}
} -result ok

# SMALL-SIGNAL REFERENCE
# A ramp that starts 1 dB under its input P1dB is already compressing, so the
# mean gain over its first dB reads low and puts the 1 dB point too late. The
# small-signal gain of the limiter, 20 dB, puts it where it is.
proc late_ramp {name reference} {
    global workDir gainFactor saturation
    set path [file join $workDir $name.raw]
    synthetic::ramp $path $gainFactor $saturation -10.0 -11.0 0.0 600 0.04
    set raw [pameas::read_raw $path]
    set stamps [pameas::vector $raw time]
    set source [pameas::cycles $stamps [pameas::vector $raw v(source)] 836.5e6]
    set output [pameas::cycles $stamps [pameas::vector $raw v(rfout)] 836.5e6]
    set supply [pameas::cycles $stamps [pameas::vector $raw i(vpa)] 836.5e6]
    return [pameas::ramp_figures $source $output [list [list 3.3 [dict get $supply mean]]] 50 50 -20.0 1 $reference]
}

test ramp-reference-small-signal {against the small-signal gain a late ramp finds the known P1dB} -body {
    set figures [late_ramp late_reference [expr {20.0 * log10(2.0 * $gainFactor)}]]
    list [near [dict get $figures p1db_in_dbm] $expectedIn 0.15] [near [dict get $figures p1db_dbm] $expectedP1db 0.1] \
        [near [dict get $figures gain_small_db] 20.0 1e-9]
} -result {ok ok ok}

test ramp-reference-first-db {the first dB of a late ramp reads low and puts P1dB late} -body {
    set figures [late_ramp late_first {}]
    list [expr {[dict get $figures gain_small_db] < 19.8}] [expr {[dict get $figures p1db_in_dbm] > $expectedIn + 0.3}]
} -result {1 1}

test ramp-reference-half-db-low {a reference 0.5 dB low moves input P1dB later} -body {
    set figures [late_ramp late_low [expr {20.0 * log10(2.0 * $gainFactor) - 0.5}]]
    expr {[dict get $figures p1db_in_dbm] > $expectedIn + 0.3}
} -result 1

test ramp-reference-factor-two {a reference 6 dB high finds the gain already fallen, an error} -body {
    fails {late_ramp late_double [expr {20.0 * log10(4.0 * $gainFactor)}]} {*already 1.0 dB below*}
} -result ok

test ramp-reference-garbled {a reference that is not a number is an error} -body {
    fails {late_ramp late_garbled 20dB} {*not a number*}
} -result ok

test held-gain-both-orders {a twice b reads 0 dB from a to b and 12.04 dB from b to a} -body {
    list [near [pameas::held_gain $leading $lagging 10 50 50.0 50.0] 0.0 0.01] \
        [near [pameas::held_gain $lagging $leading 10 50 50.0 50.0] 12.041 0.01]
} -result {ok ok}

test held-gain-outside {cycles past the run are an error} -body {
    fails {pameas::held_gain $leading $lagging 10 100000 50.0 50.0} {*outside*}
} -result ok

# REACH PAST COMPRESSION
# The lagging ramp ends at 0 dBm, about 10 dB past its input P1dB of -10.0 dBm.
proc short_ramp {name stopDbm cycles} {
    global workDir gainFactor saturation
    set path [file join $workDir $name.raw]
    synthetic::ramp $path $gainFactor $saturation -10.0 -30.0 $stopDbm $cycles 0.04
    set raw [pameas::read_raw $path]
    set stamps [pameas::vector $raw time]
    set source [pameas::cycles $stamps [pameas::vector $raw v(source)] 836.5e6]
    set output [pameas::cycles $stamps [pameas::vector $raw v(rfout)] 836.5e6]
    set supply [pameas::cycles $stamps [pameas::vector $raw i(vpa)] 836.5e6]
    return [pameas::ramp_figures $source $output [list [list 3.3 [dict get $supply mean]]] 50 50 -20.0]
}

test ramp-reach-known {a ramp to 0 dBm reaches 10 dB past an input P1dB of -10 dBm} -body {
    lassign [pameas::ramp_reach $lagRamp 3.0] end reach
    list [near $end -0.03 0.03] [near $reach [expr {-0.03 - $expectedIn}] 0.15]
} -result {ok ok}

test ramp-reach-gain-factor-two {doubling the gain lowers input P1dB 6.02 dB and lengthens the reach as much} -body {
    set double [ramp_case reach_double [expr {2.0 * $gainFactor}] $saturation -10.0 0.04]
    set single [lindex [pameas::ramp_reach $lagRamp 3.0] 1]
    near [expr {[lindex [pameas::ramp_reach $double 3.0] 1] - $single}] 6.02 0.1
} -result ok

test ramp-reach-short {a ramp that ends 2 dB past input P1dB is an error, not a shorter table} -body {
    fails {pameas::ramp_reach [short_ramp short [expr {$expectedIn + 2.0}] 440] 3.0} {*short of 3.0 dB*}
} -result ok

test ramp-reach-garbled {figures without an input P1dB are an error} -body {
    fails {pameas::ramp_reach [dict create pin {-12.0 -11.0}] 3.0} {*p1db_in_dbm*}
} -result ok

# WORST PICK
test worst-max-both-orders {largest wins whichever comes first} -body {
    list [pameas::worst max {ss_hot 1.7 ff_cold 1.9}] [pameas::worst max {ff_cold 1.9 ss_hot 1.7}]
} -result {{ff_cold 1.9} {ff_cold 1.9}}

test worst-min-both-orders {smallest wins whichever comes first} -body {
    list [pameas::worst min {tt 16.2 ss_hot 14.6}] [pameas::worst min {ss_hot 14.6 tt 16.2}]
} -result {{ss_hot 14.6} {ss_hot 14.6}}

test worst-negative {signs are kept in the pick} -body {
    pameas::worst max {tt -35.0 ss_cold -31.0 ff_cold -33.0}
} -result {ss_cold -31.0}

test worst-garbled {a value that is not a number is an error} -body {
    fails {pameas::worst max {tt 1.0 ss_hot nan?}} {*not a number*}
} -result ok

# TWO-TONE IMD3 FROM A TABLE
proc cubic_table {gain cubic top} {
    set rows {}
    for {set index 1} {$index <= 400} {incr index} {
        set a [expr {$top * $index / 400.0}]
        lappend rows [list $a [expr {$gain * $a + $cubic * $a * $a * $a}] 0.0]
    }
    return $rows
}

test imd3-cubic-known {tones of a on g*r + c*r^3 give c*a^3 over g*a + 3*c*a^3} -body {
    set table [cubic_table 10.0 -0.5 1.0]
    lassign [pameas::two_tone $table 0.1] tone dbc
    set expected [expr {20.0 * log10(0.5 * 0.001 / (1.0 - 3.0 * 0.5 * 0.001))}]
    list [near $tone 0.9985 1e-3] [near $dbc $expected 0.1]
} -result {ok ok}

test imd3-cubic-at-p1db-backoff {cubic compression alone gives about -31.3 dBc with tones 6 dB below P1dB} -body {
    # r - c r^3 compresses 1 dB where 1 - c r^2 = 10^(-1/20)
    set cubic [expr {1.0 - pow(10.0, -0.05)}]
    set table [cubic_table 1.0 [expr {-$cubic}] 1.2]
    set p1db [pameas::dbm_delivered [expr {pow(10.0, -0.05)}] 50]
    lassign [pameas::imd3 $table 50 $p1db] tone dbc
    list [near [pameas::dbm_delivered $tone 50] [expr {$p1db - 6.0}] 0.01] [near $dbc -31.3 0.5]
} -result {ok ok}

test imd3-phase-adds {AM-PM makes IMD3 worse than AM-AM alone} -body {
    set plain [cubic_table 10.0 -0.5 1.0]
    set turned [lmap row $plain {list [lindex $row 0] [lindex $row 1] [expr {-20.0 * [lindex $row 0]}]}]
    set a [lindex [pameas::two_tone $plain 0.2] 1]
    set b [lindex [pameas::two_tone $turned 0.2] 1]
    expr {$b > $a + 1.0}
} -result 1

test imd3-beyond-table {a drive past the table's end is an error, not an extrapolation} -body {
    fails {pameas::lookup [cubic_table 10.0 -0.5 1.0] 2.0} {*above the table*}
} -result ok

# CS GATE MEAN SHIFT
test shift-largest-either-sign {the larger move wins, with its sign, in either order} -body {
    list [pameas::mean_shift {0.70 0.703 0.695 0.70} 0 3] [pameas::mean_shift {0.70 0.695 0.703 0.70} 0 3]
} -result {-0.0050000000000000044 -0.0050000000000000044}

test shift-rising {a rising mean reads positive} -body {
    near [pameas::mean_shift {0.5 0.51 0.52 0.53} 0 3] 0.03 1e-12
} -result ok

test shift-span-only {moves outside the span are not counted} -body {
    near [pameas::mean_shift {0.9 0.5 0.51 0.5 0.1} 1 3] 0.01 1e-12
} -result ok

test shift-span-outside {a span past the list is an error} -body {
    fails {pameas::mean_shift {0.5 0.5} 0 5} {*outside*}
} -result ok

test shift-garbled {a mean that is not a number is an error} -body {
    fails {pameas::mean_shift {0.5 x 0.5} 0 2} {*not a number*}
} -result ok

# LARGEST RATIO
test ratio-known {the largest ratio and its cycle} -body {
    lassign [pameas::largest_ratio {0.01 0.02 0.03 0.01} {0.5 0.5 0.6 0.5} 0 3] cycle ratio
    list $cycle [near $ratio 0.05 1e-12]
} -result {2 ok}

test ratio-either-order {the largest ratio is found wherever it lies} -body {
    list [lindex [pameas::largest_ratio {0.04 0.01} {1.0 1.0} 0 1] 0] \
        [lindex [pameas::largest_ratio {0.01 0.04} {1.0 1.0} 0 1] 0]
} -result {0 1}

test ratio-factor-two {a doubled numerator doubles the ratio} -body {
    near [lindex [pameas::largest_ratio {0.02 0.06} {0.5 0.6} 0 1] 1] 0.1 1e-12
} -result ok

test ratio-span-only {cycles outside the span are not counted} -body {
    lindex [pameas::largest_ratio {0.9 0.01 0.02 0.9} {1.0 1.0 1.0 1.0} 1 2] 0
} -result 2

test ratio-zero {a zero denominator is an error} -body {
    fails {pameas::largest_ratio {0.1 0.1} {0.5 0.0} 0 1} {*not positive*}
} -result ok

test ratio-garbled {an amplitude that is not a number is an error} -body {
    fails {pameas::largest_ratio {0.1 x} {0.5 0.5} 0 1} {*not a number*}
} -result ok

test ratio-lengths {lists of unequal length are an error} -body {
    fails {pameas::largest_ratio {0.1 0.1 0.1} {0.5 0.5} 0 1} {*differ*}
} -result ok

# WAKE-UP TIME
# A node at 0 V until release at 100 ns, then rising as 0.8 (1 - exp(-t / tau)),
# one cycle mean a nanosecond.
proc wake_case {tau {cycles 2000}} {
    set centres {}
    set means {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {($cycle + 0.5) * 1e-9}]
        lappend centres $time
        if {$time <= 100e-9} {
            lappend means 0.0
        } else {
            lappend means [expr {0.8 * (1.0 - exp(-($time - 100e-9) / $tau))}]
        }
    }
    return [list $centres $means]
}

test wake-known {an RC rise reaches 2 % after 3.9 time constants} -body {
    lassign [wake_case 40e-9] centres means
    lassign [pameas::wake_time $centres $means 100e-9] wake step
    list [near $wake [expr {40e-9 * log(50.0)}] 1e-9] [near $step 0.8 1e-9]
} -result {ok ok}

test wake-twice-slower {doubling the time constant doubles the wake-up time} -body {
    lassign [wake_case 40e-9] centres means
    set fast [lindex [pameas::wake_time $centres $means 100e-9] 0]
    lassign [wake_case 80e-9] centres means
    set slow [lindex [pameas::wake_time $centres $means 100e-9] 0]
    near [expr {$slow / $fast}] 2.0 0.05
} -result ok

test wake-falling {a falling node reads the same time and a negative step} -body {
    lassign [wake_case 40e-9] centres means
    set means [lmap mean $means {expr {-$mean}}]
    lassign [pameas::wake_time $centres $means 100e-9] wake step
    list [near $wake [expr {40e-9 * log(50.0)}] 1e-9] [near $step -0.8 1e-9]
} -result {ok ok}

test wake-truncated {a run that ends before the node settles is an error} -body {
    lassign [wake_case 40e-9 120] centres means
    fails {pameas::wake_time $centres $means 100e-9} {*does not cover*}
} -result ok

# EXTREME FROM A TIME ON
test extreme-after-window {samples before the start are not counted} -body {
    list [pameas::extreme_after max {0 1 2 3} {9.0 1.0 2.0 1.5} 1] \
        [pameas::extreme_after min {0 1 2 3} {-9.0 1.0 2.0 1.5} 1]
} -result {2.0 1.0}

test extreme-after-empty {a window past the last sample is an error} -body {
    fails {pameas::extreme_after max {0 1 2} {1.0 2.0 3.0} 5} {*no samples*}
} -result ok

test extreme-after-garbled {a value that is not a number is an error} -body {
    fails {pameas::extreme_after max {0 1 2} {1.0 x 3.0} 0} {*not a number*}
} -result ok

# RUNNING MEAN OF THE PHASE
test running-mean-known {a width of 3 averages each value with its neighbours} -body {
    pameas::running_mean {0.0 3.0 6.0 3.0 0.0} 3
} -result {0.0 3.0 4.0 3.0 0.0}

test running-mean-width-one {a width of 1 leaves the values alone} -body {
    pameas::running_mean {1.5 -2.0 7.25} 1
} -result {1.5 -2.0 7.25}

test running-mean-even-width {an even width is an error} -body {
    fails {pameas::running_mean {1 2 3} 4} {*odd whole number*}
} -result ok

# Alternating noise of +-0.5 deg on the lagging ramp reads 1 deg too much without the
# running mean, and falls back to the true AM-PM with it.
proc noisy_ramp_case {width} {
    global workDir
    set raw [pameas::read_raw [file join $workDir lag.raw]]
    set stamps [pameas::vector $raw time]
    set source [pameas::cycles $stamps [pameas::vector $raw v(source)] 836.5e6]
    set output [pameas::cycles $stamps [pameas::vector $raw v(rfout)] 836.5e6]
    set supply [pameas::cycles $stamps [pameas::vector $raw i(vpa)] 836.5e6]
    set sign 1.0
    set noisy {}
    foreach phase [dict get $output phase] {
        lappend noisy [expr {$phase + 0.5 * $sign}]
        set sign [expr {-$sign}]
    }
    dict set output phase $noisy
    return [pameas::ramp_figures $source $output [list [list 3.3 [dict get $supply mean]]] 50 50 -20.0 $width]
}

test ramp-ampm-noise-raw {cycle-to-cycle noise adds its peak-to-peak to AM-PM} -body {
    near [dict get [noisy_ramp_case 1] ampm_deg] [expr {$expectedAmpm + 1.0}] 0.1
} -result ok

test ramp-ampm-noise-smoothed {a running mean over 21 cycles removes the noise} -body {
    near [dict get [noisy_ramp_case 21] ampm_deg] $expectedAmpm 0.1
} -result ok
