namespace eval pameas {}

# LEAST-SQUARES TONE FIT
# Fits offset + sum of A*cos(2*pi*f*t + phase) to the samples whose time lies in
# [from, to], which must sit on a uniform grid. Returns a dict: tones, a list of
# {amplitude phase-in-degrees} in the order of frequencies, offset, rms of the
# samples about their mean, rms of the residual, and the number of samples.
proc pameas::tone_fit {times values frequencies from to} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "time and value vectors differ in length"
    }
    if {[llength $frequencies] < 1} {
        error "no frequency to fit"
    }
    foreach frequency $frequencies {
        if {![finite $frequency] || $frequency <= 0} {
            error "frequency is not a positive number: $frequency"
        }
    }
    if {![finite $from] || ![finite $to] || $to <= $from} {
        error "fit window $from to $to is empty"
    }

    # tones closer than one cycle of their difference over the window are not told apart
    set sorted [lsort -real $frequencies]
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        if {($b - $a) * ($to - $from) < 1.0} {
            error "tones at $a and $b Hz lie closer than the window can separate"
        }
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {![finite $first] || $first > $from} {
        error "the waveform starts at $first s, after the fit window's start at $from s"
    }
    if {![finite $last] || $last < $to * (1.0 - 1e-9)} {
        error "the waveform ends at $last s, before the fit window's end at $to s"
    }

    # window on a uniform grid
    set window {}
    set index 0
    foreach time $times value $values {
        if {![finite $time] || ![finite $value]} {
            error "sample $index is not a number: $time $value"
        }
        incr index
        if {$time >= $from && $time <= $to} {
            lappend window $time $value
        }
    }
    set count [expr {[llength $window] / 2}]
    set size [expr {2 * [llength $frequencies] + 1}]
    if {$count < 2 * $size} {
        error "the fit window holds $count samples, too few for [llength $frequencies] tones"
    }
    set start [lindex $window 0]
    set step [expr {([lindex $window end-1] - $start) / ($count - 1)}]
    set position 0
    foreach {time value} $window {
        if {abs($time - $start - $position * $step) > 1e-3 * $step} {
            error "the samples are not on a uniform grid (set .option interp)"
        }
        incr position
    }

    # projections onto the basis 1, cos(w t), -sin(w t)
    set omegas [lmap frequency $frequencies {expr {2.0 * $pi * $frequency}}]
    set sum 0.0
    set squares 0.0
    foreach omega $omegas {
        set cosine($omega) 0.0
        set sine($omega) 0.0
    }
    foreach {time value} $window {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
        foreach omega $omegas {
            set angle [expr {$omega * $time}]
            set cosine($omega) [expr {$cosine($omega) + $value * cos($angle)}]
            set sine($omega) [expr {$sine($omega) - $value * sin($angle)}]
        }
    }
    set right(0) $sum
    set row 1
    foreach omega $omegas {
        set right($row) $cosine($omega)
        set right([expr {$row + 1}]) $sine($omega)
        incr row 2
    }

    # normal matrix from the grid's closed-form sums
    set gram(0,0) [expr {double($count)}]
    set row 1
    foreach omega $omegas {
        lassign [grid_sums $omega $start $step $count] c s
        set gram(0,$row) $c
        set gram(0,[expr {$row + 1}]) [expr {-$s}]
        set column 1
        foreach other $omegas {
            lassign [grid_sums [expr {$omega - $other}] $start $step $count] cd sd
            lassign [grid_sums [expr {$omega + $other}] $start $step $count] cs ss
            set gram($row,$column) [expr {0.5 * ($cd + $cs)}]
            set gram($row,[expr {$column + 1}]) [expr {-0.5 * ($ss - $sd)}]
            set gram([expr {$row + 1}],$column) [expr {-0.5 * ($ss + $sd)}]
            set gram([expr {$row + 1}],[expr {$column + 1}]) [expr {0.5 * ($cd - $cs)}]
            incr column 2
        }
        incr row 2
    }
    for {set row 1} {$row < $size} {incr row} {
        set gram($row,0) $gram(0,$row)
    }
    set solution [solve_linear gram right $size $count]

    # residual from the normal equations, |v|^2 - x.b
    set explained 0.0
    for {set row 0} {$row < $size} {incr row} {
        set explained [expr {$explained + [lindex $solution $row] * $right($row)}]
    }
    set mean [expr {$sum / $count}]
    set spread [expr {max($squares / $count - $mean * $mean, 0.0)}]
    set residual [expr {max($squares - $explained, 0.0) / $count}]

    set tones {}
    for {set tone 0} {$tone < [llength $frequencies]} {incr tone} {
        set inPhase [lindex $solution [expr {2 * $tone + 1}]]
        set quadrature [lindex $solution [expr {2 * $tone + 2}]]
        lappend tones [list [expr {hypot($inPhase, $quadrature)}] \
                           [expr {atan2($quadrature, $inPhase) * 180.0 / $pi}]]
    }
    return [dict create tones $tones offset [lindex $solution 0] \
                rms [expr {sqrt($spread)}] residual [expr {sqrt($residual)}] samples $count]
}

# SUMS OVER A UNIFORM GRID
# {sum of cos(w t), sum of sin(w t)} over t = start + n*step, n from 0 to count-1,
# from the geometric series. The step's phase is folded into one turn first.
proc pameas::grid_sums {omega start step count} {
    variable pi
    set delta [expr {$omega * $step}]
    set delta [expr {$delta - 2.0 * $pi * round($delta / (2.0 * $pi))}]
    if {abs($delta) < 1e-12} {
        set ratio [expr {double($count)}]
    } else {
        set ratio [expr {sin(0.5 * $count * $delta) / sin(0.5 * $delta)}]
    }
    set middle [expr {$omega * $start + 0.5 * ($count - 1) * $delta}]
    return [list [expr {$ratio * cos($middle)}] [expr {$ratio * sin($middle)}]]
}

# LINEAR SOLVE
# Gaussian elimination with partial pivoting on the arrays named by matrixName
# (row,column) and vectorName (row). A pivot below a part in 1e9 of scale, the
# size of the largest diagonal term, means columns that the window cannot tell
# apart.
proc pameas::solve_linear {matrixName vectorName size scale} {
    upvar 1 $matrixName a $vectorName b
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            set m($row,$column) $a($row,$column)
        }
        set v($row) $b($row)
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($m($row,$pivot)) > abs($m($best,$pivot))} {
                set best $row
            }
        }
        if {abs($m($best,$pivot)) < 1e-9 * $scale} {
            error "the fit cannot separate its tones over this window"
        }
        if {$best != $pivot} {
            for {set column 0} {$column < $size} {incr column} {
                set swap $m($pivot,$column)
                set m($pivot,$column) $m($best,$column)
                set m($best,$column) $swap
            }
            set swap $v($pivot)
            set v($pivot) $v($best)
            set v($best) $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {$m($row,$pivot) / $m($pivot,$pivot)}]
            if {$factor == 0.0} {
                continue
            }
            for {set column $pivot} {$column < $size} {incr column} {
                set m($row,$column) [expr {$m($row,$column) - $factor * $m($pivot,$column)}]
            }
            set v($row) [expr {$v($row) - $factor * $v($pivot)}]
        }
    }
    set x {}
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set total $v($row)
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set total [expr {$total - $m($row,$column) * $solution($column)}]
        }
        set solution($row) [expr {$total / $m($row,$row)}]
    }
    for {set row 0} {$row < $size} {incr row} {
        lappend x $solution($row)
    }
    return $x
}

# IMD3 OF TWO TONES
# Each third-order product is taken against the tone beside it, and the worse
# is returned: {imd3 in dBc, the worse side}.
proc pameas::imd3_pick {lowerProduct lowerTone upperTone upperProduct} {
    set pairs {}
    foreach {side product tone} [list lower $lowerProduct $lowerTone upper $upperProduct $upperTone] {
        if {![finite $tone] || $tone <= 0} {
            error "no $side tone"
        }
        if {![finite $product]} {
            error "the $side product is not a number: $product"
        }
        if {$product <= 0} {
            lappend pairs $side -999.0
        } else {
            lappend pairs $side [expr {20.0 * log10($product / $tone)}]
        }
    }
    lassign [worst max $pairs] side dbc
    return [list $dbc $side]
}

# TWO TONES ON A WAVEFORM
# Fits the tones lower and upper (Hz) with every mixing product of them up to
# order, in each zone up to the harmonic given, so that neither a product of
# higher order nor a harmonic's leakage lands in the third-order products.
# Returns a dict: tone (the mean tone amplitude), dbc and side as imd3_pick
# gives them, the four amplitudes, and misfit, the residual's rms against the
# waveform's.
proc pameas::two_tone_fit {times values lower upper from to {order 9} {harmonics 4}} {
    if {![finite $lower] || ![finite $upper] || $lower <= 0 || $upper <= $lower} {
        error "tones $lower and $upper are not two rising frequencies"
    }
    set centre [expr {0.5 * ($lower + $upper)}]
    set half [expr {0.5 * ($upper - $lower)}]
    if {![string is integer -strict $order] || $order < 3 || ![string is integer -strict $harmonics] || $harmonics < 1} {
        error "the fit needs products of order 3 or more and at least the first zone"
    }
    if {$order * $half >= $centre} {
        error "products of order $order reach zero frequency"
    }

    # a product p*lower + q*upper sits at (p+q)*centre + (q-p)*half, of order
    # max(|p+q|, |q-p|), so zone h holds offsets k*half with k of h's parity
    set frequencies {}
    for {set zone 0} {$zone <= $harmonics} {incr zone} {
        for {set k [expr {-$order}]} {$k <= $order} {incr k} {
            if {($k - $zone) % 2 != 0 || ($zone == 0 && $k <= 0)} {
                continue
            }
            if {$zone == 1 && abs($k) <= 3} {
                set position($k) [llength $frequencies]
            }
            lappend frequencies [expr {$zone * $centre + $k * $half}]
        }
    }
    set fit [tone_fit $times $values $frequencies $from $to]
    if {[dict get $fit rms] <= 0} {
        error "no signal in the fit window"
    }
    foreach name {lowerProduct lowerTone upperTone upperProduct} k {-3 -1 1 3} {
        set $name [lindex [dict get $fit tones] $position($k) 0]
    }
    lassign [imd3_pick $lowerProduct $lowerTone $upperTone $upperProduct] dbc side
    return [dict create tone [expr {0.5 * ($lowerTone + $upperTone)}] dbc $dbc side $side \
                lower_tone $lowerTone upper_tone $upperTone \
                lower_product $lowerProduct upper_product $upperProduct \
                misfit [expr {[dict get $fit residual] / [dict get $fit rms]}]]
}

# QUADRATIC THROUGH THREE POINTS
# Value at x of the parabola through three points, x within their range. A point
# outside the range is an error, never an extrapolation.
proc pameas::interpolate_three {xs ys x} {
    if {[llength $xs] != 3 || [llength $ys] != 3} {
        error "interpolation takes three points, not [llength $xs]"
    }
    foreach value [concat $xs $ys [list $x]] {
        if {![finite $value]} {
            error "interpolation point is not a number: $value"
        }
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$x < $low || $x > $high} {
        error "[format %.4f $x] lies outside the points' range [format %.4f $low] to [format %.4f $high]"
    }
    set result 0.0
    for {set i 0} {$i < 3} {incr i} {
        set term [lindex $ys $i]
        for {set j 0} {$j < 3} {incr j} {
            if {$j == $i} {
                continue
            }
            set gap [expr {[lindex $xs $i] - [lindex $xs $j]}]
            if {$gap == 0} {
                error "two interpolation points share x = [lindex $xs $i]"
            }
            set term [expr {$term * ($x - [lindex $xs $j]) / $gap}]
        }
        set result [expr {$result + $term}]
    }
    return $result
}
