package require pameas

# LOOK-UPS
test boost-interpolate-ends {held at the end values outside the abscissae} -body {
    list [pameas::interpolate 0.0 {1 2 3} {10 20 40}] [pameas::interpolate 2.5 {1 2 3} {10 20 40}] \
        [pameas::interpolate 9.0 {1 2 3} {10 20 40}]
} -result {10 30.0 40}

test boost-across-levels {linear between levels and extended along the outer pair} -body {
    list [pameas::across_levels 5.0 {0 10 15} {1.0 2.0 4.0}] [pameas::across_levels 20.0 {0 10 15} {1.0 2.0 4.0}] \
        [pameas::across_levels -10.0 {0 10 15} {1.0 2.0 4.0}]
} -result {1.5 6.0 0.0}

# READINGS MOVED TO THEIR LEVEL
# Gain rises 0.01 dB and phase 0.1 deg for each uA. A reading taken 2 uA off its
# level moves by 0.02 dB and 0.2 deg.
proc reading {amplitude boost} {
    dict create amplitude $amplitude boost $boost gain_db [expr {20.0 + 0.01 * $boost}] \
        phase_deg [expr {-150.0 + 0.1 * $boost}] mean 0.0
}

test boost-level-readings {a reading off its level is moved along the slope to it} -body {
    set grid [list [dict create boost 0.0 readings [list [reading 0.1 2.0]]] \
                  [dict create boost 10.0 readings [list [reading 0.1 9.0]]]]
    set moved [pameas::level_readings $grid]
    set first [lindex [dict get [lindex $moved 0] readings] 0]
    set second [lindex [dict get [lindex $moved 1] readings] 0]
    list [near [dict get $first gain_db] 20.0 1e-12] [near [dict get $first phase_deg] -150.0 1e-12] \
        [near [dict get $second gain_db] 20.1 1e-12] [dict get $second measured_boost]
} -result {ok ok ok 9.0}

test boost-level-readings-one {one level has no slope to move along} -body {
    fails {pameas::level_readings [list [dict create boost 0.0 readings [list [reading 0.1 0.0]]]]} {*only one level*}
} -result ok

# TABLE WITH THE BOOST AS A STATE
# The grid's gain is 20 dB plus 0.01 dB a uA at every drive, and the ramp's
# settled boost is 4 uA at the first drive and 8 uA at the second. The table
# read at the settled boost must give the ramp back at the held drives, and
# each level the ramp moved by the grid's change against the settled boost. The
# changes are linear in dB across the levels and the model reads amplitudes
# linearly across them, which differ by about 2e-5 here.
test boost-table-settled {read at the settled boost the table gives the ramp at the held drives} -body {
    set grid {}
    foreach level {0.0 10.0 15.0} {
        lappend grid [dict create boost $level readings [list [reading 0.1 $level] [reading 0.2 $level]]]
    }
    set nominal {{0.1 1.1 -149.0 4.0} {0.2 2.3 -148.0 8.0}}
    set table [pameas::boost_table $nominal $grid 7.0 13.0]
    set rows [dict get $table rows]
    lassign [lindex $rows 0] a e y0 p0 y1 p1 y2 p2
    set atSettled [pameas::across_levels 4.0 {0.0 10.0 15.0} [list $y0 $y1 $y2]]
    lassign [lindex $rows 1] a2 e2 z0 q0 z1 q1 z2 q2
    list [dict get $table boost] [near $e [expr {4.0 / 13.0}] 1e-12] [near $atSettled 1.1 1e-4] \
        [near [expr {20.0 * log10($y1 / $y0)}] 0.1 1e-9] [near [expr {$p1 - $p0}] 1.0 1e-9] \
        [near [pameas::across_levels 8.0 {0.0 10.0 15.0} [list $q0 $q1 $q2]] -148.0 1e-9]
} -result {{0.0 10.0 15.0} ok ok ok ok ok}

test boost-table-levels-fall {levels that do not rise are refused} -body {
    set grid [list [dict create boost 10.0 readings [list [reading 0.1 10.0]]] \
                  [dict create boost 5.0 readings [list [reading 0.1 5.0]]]]
    fails {pameas::boost_table {{0.1 1.0 0.0 0.0}} $grid 7.0 13.0} {*do not rise*}
} -result ok

# HELD DRIVES
test boost-hold-readings {gain, phase and mean over the last cycles of each hold} -body {
    set source [dict create amplitude [lrepeat 40 0.1] phase [lrepeat 40 10.0]]
    set output [dict create amplitude [concat [lrepeat 20 0.5] [lrepeat 20 1.0]] \
                    phase [concat [lrepeat 20 -5.0] [lrepeat 20 30.0]]]
    set means [concat [lrepeat 20 2e-6] [lrepeat 20 4e-6]]
    set readings [pameas::hold_readings $source $output $means {19 39} 10]
    lassign $readings first second
    list [near [dict get $first gain_db] 13.9794 1e-4] [near [dict get $first phase_deg] -15.0 1e-9] \
        [near [dict get $second gain_db] 20.0 1e-9] [near [dict get $second phase_deg] 20.0 1e-9] \
        [near [dict get $second mean] 4e-6 1e-15]
} -result {ok ok ok ok ok}

test boost-hold-outside {a hold past the last cycle is refused} -body {
    set source [dict create amplitude [lrepeat 10 0.1] phase [lrepeat 10 0.0]]
    fails {pameas::hold_readings $source $source [lrepeat 10 0.0] {12} 5} {*outside the 10 cycles*}
} -result ok
