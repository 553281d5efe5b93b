package require pameas

proc direct_dft {real imaginary} {
    set pi [expr {acos(-1.0)}]
    set size [llength $real]
    set outReal {}
    set outImaginary {}
    for {set bin 0} {$bin < $size} {incr bin} {
        set sumReal 0.0
        set sumImaginary 0.0
        for {set index 0} {$index < $size} {incr index} {
            set angle [expr {-2.0 * $pi * $bin * $index / $size}]
            set a [lindex $real $index]
            set b [lindex $imaginary $index]
            set sumReal [expr {$sumReal + $a * cos($angle) - $b * sin($angle)}]
            set sumImaginary [expr {$sumImaginary + $a * sin($angle) + $b * cos($angle)}]
        }
        lappend outReal $sumReal
        lappend outImaginary $sumImaginary
    }
    return [list $outReal $outImaginary]
}

proc largest_gap {first second} {
    set gap 0.0
    foreach a $first b $second {
        set gap [expr {max($gap, abs($a - $b))}]
    }
    return $gap
}

# y = x + c*x*|x|^2 with a complex c
proc cubic {i q cReal cImaginary} {
    set outI {}
    set outQ {}
    foreach a $i b $q {
        set power [expr {$a * $a + $b * $b}]
        lappend outI [expr {$a + ($cReal * $a - $cImaginary * $b) * $power}]
        lappend outQ [expr {$b + ($cReal * $b + $cImaginary * $a) * $power}]
    }
    return [list $outI $outQ]
}

# a tone of amplitude on a bin, added to a record
proc add_tone {i q rateHz frequency amplitude} {
    set pi [expr {acos(-1.0)}]
    set size [llength $i]
    set bin [expr {round($frequency * $size / $rateHz)}]
    set outI {}
    set outQ {}
    set index 0
    foreach a $i b $q {
        set angle [expr {2.0 * $pi * $bin * $index / $size}]
        lappend outI [expr {$a + $amplitude * cos($angle)}]
        lappend outQ [expr {$b + $amplitude * sin($angle)}]
        incr index
    }
    return [list $outI $outQ]
}

# TRANSFORM
# Pseudo-random parts from a fixed formula; 32 points take the odd plain stage,
# 16 points do not.
proc test_vector {size} {
    set real {}
    set imaginary {}
    for {set index 0} {$index < $size} {incr index} {
        lappend real [expr {sin(1.7 * $index * $index + 0.3)}]
        lappend imaginary [expr {cos(2.9 * $index * $index * $index + 1.1)}]
    }
    return [list $real $imaginary]
}

test fft-direct-dft {32 and 16 points agree with a direct DFT} -body {
    set result {}
    foreach size {32 16} {
        lassign [test_vector $size] real imaginary
        lassign [pameas::fft $real $imaginary] fastReal fastImaginary
        lassign [direct_dft $real $imaginary] slowReal slowImaginary
        lappend result [near [largest_gap $fastReal $slowReal] 0.0 1e-12] \
            [near [largest_gap $fastImaginary $slowImaginary] 0.0 1e-12]
    }
    set result
} -result {ok ok ok ok}

test fft-inverse-identity {the inverse of the transform gives back 1024 points} -body {
    lassign [test_vector 1024] real imaginary
    lassign [pameas::fft {*}[pameas::fft $real $imaginary] 1] backReal backImaginary
    list [near [largest_gap $real $backReal] 0.0 1e-13] [near [largest_gap $imaginary $backImaginary] 0.0 1e-13]
} -result {ok ok}

test fft-one-bin {a unit tone on bin 3 of 8 gives 8 on bin 3 and nothing else} -body {
    set pi [expr {acos(-1.0)}]
    set real {}
    set imaginary {}
    for {set index 0} {$index < 8} {incr index} {
        lappend real [expr {cos(2.0 * $pi * 3 * $index / 8)}]
        lappend imaginary [expr {sin(2.0 * $pi * 3 * $index / 8)}]
    }
    lassign [pameas::fft $real $imaginary] outReal outImaginary
    list [near [largest_gap $outReal {0 0 0 8 0 0 0 0}] 0.0 1e-12] [near [largest_gap $outImaginary {0 0 0 0 0 0 0 0}] 0.0 1e-12]
} -result {ok ok}

test fft-broken-lengths {12 points, or parts of unequal length, are an error} -body {
    list [fails {pameas::fft [lrepeat 12 1.0] [lrepeat 12 0.0]} {*not a power of two*}] \
        [fails {pameas::fft [lrepeat 16 1.0] [lrepeat 8 0.0]} {*differ in length*}]
} -result {ok ok}

# ROOT-RAISED-COSINE RESPONSE
test rrc-shape {unity to 1.4976 MHz, 1/sqrt(2) at 1.92 MHz, zero from 2.3424 MHz, even} -body {
    list [pameas::rrc_gain 0.0] [pameas::rrc_gain 1.4976e6] [near [pameas::rrc_gain 1.92e6] [expr {sqrt(0.5)}] 1e-12] \
        [near [pameas::rrc_gain -1.92e6] [expr {sqrt(0.5)}] 1e-12] [near [pameas::rrc_gain 2.3424e6] 0.0 1e-12] \
        [pameas::rrc_gain 2.5e6] [pameas::rrc_gain -7e6]
} -result {1.0 1.0 ok ok ok 0.0 0.0}

# UNDISTORTED W-CDMA
set record [pameas::wcdma_uplink 1 4096 8]
set recordI [dict get $record i]
set recordQ [dict get $record q]
set recordRate [dict get $record rate_hz]
set clean [pameas::aclr $recordI $recordQ $recordRate]

test aclr-clean-wcdma {an undistorted record reads below -60 dBc on all four sides, at the floor} -body {
    set result {}
    foreach name {aclr1_lower_dbc aclr1_upper_dbc aclr2_lower_dbc aclr2_upper_dbc} {
        lappend result [expr {[dict get $clean $name] < -60.0}]
    }
    lappend result [lsort [dict get $clean at_floor]] [dict get $clean floor_dbc]
} -result {1 1 1 1 {aclr1_lower aclr1_upper aclr2_lower aclr2_upper} -200.0}

test aclr-clean-channel-power {unit power through the filter keeps 1 - 0.22/4 of itself} -body {
    near [dict get $clean channel_power] 0.945 0.01
} -result ok

# KNOWN CUBIC ON TWO TONES
# Tones of A at +-1.8 MHz (bin 480 of 8192 at 30.72 MHz) through
# y = x + c*x*|x|^2 become A*(1 + 3*c*A^2) each, with products c*A^3 at
# +-5.4 MHz, inside the first adjacent channel's pass band. The tones lie in the
# channel filter's roll-off, so the channel holds 2*|A*(1 + 3*c*A^2)|^2*g^2,
# g = rrc_gain(1.8 MHz).
test aclr-cubic-two-tones {ACLR1 of the cubic follows from c, A and g on both sides} -body {
    set pi [expr {acos(-1.0)}]
    set amplitude 0.5
    set cReal -0.05
    set cImaginary 0.02
    set size 8192
    set rate 30.72e6
    set i {}
    set q [lrepeat $size 0.0]
    for {set index 0} {$index < $size} {incr index} {
        lappend i [expr {2.0 * $amplitude * cos(2.0 * $pi * 480 * $index / $size)}]
    }
    set reading [pameas::aclr {*}[cubic $i $q $cReal $cImaginary] $rate]
    set gain [pameas::rrc_gain 1.8e6]
    set toneReal [expr {$amplitude * (1.0 + 3.0 * $cReal * $amplitude ** 2)}]
    set toneImaginary [expr {3.0 * $cImaginary * $amplitude ** 3}]
    set product [expr {hypot($cReal, $cImaginary) * $amplitude ** 3}]
    set expected [expr {10.0 * log10($product ** 2 / (2.0 * ($toneReal ** 2 + $toneImaginary ** 2) * $gain ** 2))}]
    list [near [dict get $reading aclr1_lower_dbc] $expected 0.01] [near [dict get $reading aclr1_upper_dbc] $expected 0.01] \
        [lsort [dict get $reading at_floor]]
} -result {ok ok {aclr2_lower aclr2_upper}}

# CUBIC ON W-CDMA
# A small c barely moves the channel power, so the adjacent power, c^2 times
# the third-order products, rises 6.02 dB when c doubles.
test aclr-cubic-doubles {ACLR1 rises 6.02 dB when a small c doubles} -body {
    set single [pameas::aclr {*}[cubic $recordI $recordQ -0.002 0.0] $recordRate]
    set double [pameas::aclr {*}[cubic $recordI $recordQ -0.004 0.0] $recordRate]
    list [near [expr {[dict get $double aclr1_dbc] - [dict get $single aclr1_dbc]}] 6.0206 0.1] \
        [near [expr {[dict get $double aclr1_lower_dbc] - [dict get $single aclr1_lower_dbc]}] 6.0206 0.1] \
        [near [expr {[dict get $double aclr1_upper_dbc] - [dict get $single aclr1_upper_dbc]}] 6.0206 0.1]
} -result {ok ok ok}

# ONE SIDE ONLY
# A 0.01 tone on the bin nearest +-5.5 MHz sits in the first adjacent channel's
# pass band and nowhere else.
test aclr-tone-upper {a tone at +5.5 MHz reads on the upper side, the rest at the floor} -body {
    set reading [pameas::aclr {*}[add_tone $recordI $recordQ $recordRate 5.5e6 0.01] $recordRate]
    set expected [expr {10.0 * log10(1e-4 / [dict get $reading channel_power])}]
    list [near [dict get $reading aclr1_upper_dbc] $expected 1e-6] [dict get $reading aclr1_side] \
        [near [dict get $reading aclr1_dbc] $expected 1e-6] [lsort [dict get $reading at_floor]] \
        [dict get $reading aclr1_lower_dbc]
} -result {ok upper ok {aclr1_lower aclr2_lower aclr2_upper} -200.0}

test aclr-tone-lower {a tone at -5.5 MHz reads on the lower side, the rest at the floor} -body {
    set reading [pameas::aclr {*}[add_tone $recordI $recordQ $recordRate -5.5e6 0.01] $recordRate]
    set expected [expr {10.0 * log10(1e-4 / [dict get $reading channel_power])}]
    list [near [dict get $reading aclr1_lower_dbc] $expected 1e-6] [dict get $reading aclr1_side] \
        [near [dict get $reading aclr1_dbc] $expected 1e-6] [lsort [dict get $reading at_floor]] \
        [dict get $reading aclr1_upper_dbc]
} -result {ok lower ok {aclr1_upper aclr2_lower aclr2_upper} -200.0}

test aclr-tone-second-channel {a tone at +9.7 MHz reads in the upper second channel only} -body {
    set reading [pameas::aclr {*}[add_tone $recordI $recordQ $recordRate 9.7e6 0.01] $recordRate]
    set expected [expr {10.0 * log10(1e-4 / [dict get $reading channel_power])}]
    list [near [dict get $reading aclr2_upper_dbc] $expected 1e-6] [dict get $reading aclr2_side] \
        [lsort [dict get $reading at_floor]]
} -result {ok upper {aclr1_lower aclr1_upper aclr2_lower}}

# RECORDS THE READING REFUSES
proc tone_record {size} {
    set pi [expr {acos(-1.0)}]
    set i {}
    set q {}
    for {set index 0} {$index < $size} {incr index} {
        lappend i [expr {cos(2.0 * $pi * 10 * $index / $size)}]
        lappend q [expr {sin(2.0 * $pi * 10 * $index / $size)}]
    }
    return [list $i $q]
}

test aclr-too-short {128 chips fail; 8192 samples at 30.72 MHz, 1024 chips, pass, at 30.8 MHz fail} -body {
    lassign [tone_record 8192] i q
    list [fails {pameas::aclr [lrange $recordI 0 1023] [lrange $recordQ 0 1023] 30.72e6} {*chips*fewer than 1024}] \
        [near [dict get [pameas::aclr $i $q 30.72e6] channel_power] 1.0 1e-9] \
        [fails {pameas::aclr $i $q 30.8e6} {*chips*fewer than 1024}]
} -result {ok ok ok}

test aclr-rate-too-low {15.36 MHz fails; 24.6848 MHz, just holding 12.3424 MHz, passes, a little less fails} -body {
    set short [pameas::wcdma_uplink 1 256 4]
    lassign [tone_record 8192] i q
    list [fails {pameas::aclr [dict get $short i] [dict get $short q] [dict get $short rate_hz]} {sample rate * cannot hold*}] \
        [near [dict get [pameas::aclr $i $q 24.6848e6] channel_power] 1.0 1e-9] \
        [fails {pameas::aclr $i $q 24.68e6} {sample rate * cannot hold*}]
} -result {ok ok ok}

test aclr-garbled {a length off a power of two, unequal i and q, a sample or rate that is no number fail} -body {
    set badText [lreplace $recordI 100 100 x]
    set badNan [lreplace $recordQ 200 200 nan]
    set badInfinite [lreplace $recordI 300 300 inf]
    list [fails {pameas::aclr [lrange $recordI 0 end-1] [lrange $recordQ 0 end-1] $recordRate} {*not a power of two*}] \
        [fails {pameas::aclr $recordI [lrange $recordQ 0 1023] $recordRate} {*differ in length*}] \
        [fails {pameas::aclr $badText $recordQ $recordRate} {sample 100 is not a number*}] \
        [fails {pameas::aclr $recordI $badNan $recordRate} {sample 200 is not a number*}] \
        [fails {pameas::aclr $badInfinite $recordQ $recordRate} {sample 300 is not a number*}] \
        [fails {pameas::aclr $recordI $recordQ fast} {sample rate is not a positive number*}]
} -result {ok ok ok ok ok ok}

test aclr-empty-channel {a record with nothing in the channel is an error} -body {
    fails {pameas::aclr [lrepeat 8192 0.0] [lrepeat 8192 0.0] 30.72e6} {no power in the channel}
} -result ok

# GENERATOR
test wcdma-same-seed {a seed gives the same record twice, another seed another record and code} -body {
    set first [pameas::wcdma_uplink 7 256 8]
    set again [pameas::wcdma_uplink 7 256 8]
    set other [pameas::wcdma_uplink 8 256 8]
    list [expr {[dict get $first i] eq [dict get $again i] && [dict get $first q] eq [dict get $again q]}] \
        [expr {[largest_gap [dict get $first i] [dict get $other i]] > 0.5}] \
        [expr {[dict get $first scrambling_code] != [dict get $other scrambling_code]}]
} -result {1 1 1}

test wcdma-longer-record {a longer record of a seed begins with the shorter one's chips} -body {
    set short [pameas::wcdma_chips 7 256]
    set long [pameas::wcdma_chips 7 1024]
    list [expr {[dict get $short i] eq [lrange [dict get $long i] 0 255]}] \
        [expr {[dict get $short q] eq [lrange [dict get $long q] 0 255]}]
} -result {1 1}

test wcdma-unit-power {mean |x|^2 is 1 at 30.72 MHz} -body {
    set total 0.0
    foreach a $recordI b $recordQ {
        set total [expr {$total + $a * $a + $b * $b}]
    }
    list [near [expr {$total / [llength $recordI]}] 1.0 1e-12] [dict get $record rate_hz] [llength $recordI]
} -result {ok 30720000.0 32768}

test wcdma-ovsf-codes {C(4,1) is 1 1 -1 -1, C(64,16) repeats it, C(256,0) is all ones} -body {
    list [pameas::ovsf_code 4 1] [expr {[pameas::ovsf_code 64 16] eq [concat {*}[lrepeat 16 {1 1 -1 -1}]]}] \
        [expr {[pameas::ovsf_code 256 0] eq [lrepeat 256 1]}] [fails {pameas::ovsf_code 64 64} {*no OVSF code*}]
} -result {{1 1 -1 -1} 1 1 ok}

# Code 0 from the recursions by hand: x is zero up to x(23) and x(24) = 1,
# x(25) to x(45) stay zero and x(46) = x(24) + x(21) = 1; y is 25 ones,
# y(25) to y(46) are zero. So z is 1 for 24 chips, 0 for 22, then 1.
test wcdma-long-code-zero {C_long,1 of code 0 starts with 24 times -1, 22 times +1, then -1} -body {
    set first [lindex [pameas::long_code 0 47] 0]
    expr {$first eq [concat [lrepeat 24 -1] [lrepeat 22 1] -1]}
} -result 1

test wcdma-hpsk-pairs {the scrambling code turns by +-90 deg within each pair of chips} -body {
    lassign [pameas::scrambling_code 0x5A3C71 4096] real imaginary
    set turns {}
    for {set chip 0} {$chip < 4096} {incr chip 2} {
        set a [lindex $real $chip]
        set b [lindex $imaginary $chip]
        set c [lindex $real [expr {$chip + 1}]]
        set d [lindex $imaginary [expr {$chip + 1}]]
        # second times conjugate of first, over |first|^2
        dict incr turns [list [expr {($c * $a + $d * $b) / 2}] [expr {($d * $a - $c * $b) / 2}]]
    }
    lsort [dict keys $turns]
} -result {{0 -1} {0 1}}

test wcdma-despread {descrambled and despread, every DPDCH symbol reads +-64 and DPCCH +-256*8/15 with their bits} -body {
    set chips [pameas::wcdma_chips 3 1024]
    lassign [pameas::scrambling_code [dict get $chips scrambling_code] 1024] codeReal codeImaginary
    set dataCode [pameas::ovsf_code 64 16]
    set controlCode [pameas::ovsf_code 256 0]
    set inPhase {}
    set quadrature {}
    foreach a [dict get $chips i] b [dict get $chips q] c $codeReal d $codeImaginary {
        lappend inPhase [expr {($a * $c + $b * $d) / 2.0}]
        lappend quadrature [expr {($b * $c - $a * $d) / 2.0}]
    }
    set dataSymbols {}
    set crossSymbols {}
    for {set start 0} {$start < 1024} {incr start 64} {
        set sum 0.0
        set cross 0.0
        foreach value [lrange $inPhase $start [expr {$start + 63}]] other [lrange $quadrature $start [expr {$start + 63}]] code $dataCode {
            set sum [expr {$sum + $value * $code}]
            set cross [expr {$cross + $other * $code}]
        }
        lappend dataSymbols $sum
        lappend crossSymbols $cross
    }
    set controlSymbols {}
    for {set start 0} {$start < 1024} {incr start 256} {
        set sum 0.0
        foreach value [lrange $quadrature $start [expr {$start + 255}]] code $controlCode {
            set sum [expr {$sum + $value * $code}]
        }
        lappend controlSymbols $sum
    }
    set expectedData [lmap bit [dict get $chips data_bits] {expr {64.0 * (1 - 2 * $bit)}}]
    set expectedControl [lmap bit [dict get $chips control_bits] {expr {256.0 * 8.0 / 15.0 * (1 - 2 * $bit)}}]
    set ratio [expr {abs([lindex $controlSymbols 0]) / 256.0 / (abs([lindex $dataSymbols 0]) / 64.0)}]
    list [near [largest_gap $dataSymbols $expectedData] 0.0 1e-9] [near [largest_gap $controlSymbols $expectedControl] 0.0 1e-9] \
        [near [largest_gap $crossSymbols [lrepeat 16 0.0]] 0.0 1e-9] [near $ratio [expr {8.0 / 15.0}] 1e-12] \
        [llength [lsort -unique [dict get $chips data_bits]]] [llength [lsort -unique [dict get $chips control_bits]]]
} -result {ok ok ok ok 2 2}

# LONG CODE SHIFT
# The polynomial advance against plain stepping, for 1000 steps and for the
# whole 16777232, against itself in parts, and against the period: a
# primitive polynomial returns after 2^25 - 1 = 31*601*1801 steps and after
# none of its divisors.

# x(i+25) = x(i+3) + x(i) and y(i+25) = y(i+3) + y(i+2) + y(i+1) + y(i), written
# out apart from register_step
proc step_both {x y count} {
    for {set step 0} {$step < $count} {incr step} {
        set x [expr {($x >> 1) | (((($x >> 3) ^ $x) & 1) << 24)}]
        set y [expr {($y >> 1) | (((($y >> 3) ^ ($y >> 2) ^ ($y >> 1) ^ $y) & 1) << 24)}]
    }
    return [list $x $y]
}
test wcdma-advance-stepping {1000 steps by polynomial and by stepping agree, both registers} -body {
    set result {}
    foreach polynomial [list $pameas::xPolynomial $pameas::yPolynomial] start [list [expr {0x5A3C71 | (1 << 24)}] [expr {(1 << 25) - 1}]] {
        set state $start
        for {set step 0} {$step < 1000} {incr step} {
            set state [pameas::register_step $state $polynomial]
        }
        lappend result [expr {[pameas::register_advance $start $polynomial 1000] == $state}]
    }
    set result
} -result {1 1}

test wcdma-advance-full-shift {16777232 plain steps of both registers land on the advanced states} -body {
    set x [expr {0x5A3C71 | (1 << 24)}]
    set y [expr {(1 << 25) - 1}]
    set advanced [list [pameas::register_advance $x $pameas::xPolynomial 16777232] \
                      [pameas::register_advance $y $pameas::yPolynomial 16777232]]
    expr {[step_both $x $y 16777232] eq $advanced}
} -result 1

test wcdma-advance-parts {16777232 steps in one go equal 16777000 then 232 steps by stepping} -body {
    set result {}
    foreach polynomial [list $pameas::xPolynomial $pameas::yPolynomial] start [list [expr {0x5A3C71 | (1 << 24)}] [expr {(1 << 25) - 1}]] {
        set state [pameas::register_advance $start $polynomial 16777000]
        for {set step 0} {$step < 232} {incr step} {
            set state [pameas::register_step $state $polynomial]
        }
        lappend result [expr {[pameas::register_advance $start $polynomial 16777232] == $state}]
    }
    set result
} -result {1 1}

test wcdma-advance-period {both registers return after 2^25 - 1 steps and after no divisor of it} -body {
    set period [expr {(1 << 25) - 1}]
    set result {}
    foreach polynomial [list $pameas::xPolynomial $pameas::yPolynomial] {
        set start [expr {0x5A3C71 | (1 << 24)}]
        lappend result [expr {[pameas::register_advance $start $polynomial $period] == $start}]
        foreach factor {31 601 1801} {
            lappend result [expr {[pameas::register_advance $start $polynomial [expr {$period / $factor}]] == $start}]
        }
    }
    set result
} -result {1 0 0 0 1 0 0 0}

test wcdma-advance-used {the long code shifts both registers by 16777232 through the same advance} -body {
    set ::advanceCalls {}
    proc note_advance {command operation} {
        lappend ::advanceCalls [lrange $command 2 3]
    }
    trace add execution pameas::register_advance enter note_advance
    set code [pameas::long_code 0x5A3C71 64]
    trace remove execution pameas::register_advance enter note_advance
    set x [pameas::register_advance [expr {0x5A3C71 | (1 << 24)}] $pameas::xPolynomial 16777232]
    set y [pameas::register_advance [expr {(1 << 25) - 1}] $pameas::yPolynomial 16777232]
    list $::advanceCalls [expr {[lindex $code 1 0] == 1 - 2 * (($x ^ $y) & 1)}]
} -result [list [list [list $pameas::xPolynomial 16777232] [list $pameas::yPolynomial 16777232]] 1]

test wcdma-broken-sizes {chip counts and oversampling off a power of two, or too small, fail} -body {
    list [fails {pameas::wcdma_uplink 1 1000 8} {*not a power of two*}] [fails {pameas::wcdma_uplink 1 128 8} {*at least 256*}] \
        [fails {pameas::wcdma_uplink 1 256 6} {*not a power of two*}] [fails {pameas::wcdma_uplink 1 256 1} {*at least 2*}] \
        [fails {pameas::wcdma_uplink x 256 8} {seed is not an integer*}]
} -result {ok ok ok ok ok}

# SEED SPREAD
# 8192 chips at 8 samples a chip through y = x - 0.11*x*|x|^2, ACLR1 near -35 dBc.
test aclr-seed-spread {two seeds of 8192 chips read ACLR1 within 0.2 dB} -body {
    set readings {}
    foreach seed {1 2} {
        set long [pameas::wcdma_uplink $seed 8192 8]
        lappend readings [pameas::aclr {*}[cubic [dict get $long i] [dict get $long q] -0.11 0.0] [dict get $long rate_hz]]
    }
    lassign $readings first second
    list [near [dict get $first aclr1_dbc] -35.0 1.0] [near [dict get $second aclr1_dbc] [dict get $first aclr1_dbc] 0.2]
} -result {ok ok}

# REACH ON THE POWER GRID
test aclr-reach-first-crossing {a dip back under the limit past the first crossing does not count} -body {
    pameas::aclr_reach {10.0 10.25 10.5 10.75 11.0} {-45.0 -41.0 -39.0 -40.5 -36.0} -40
} -result 1

test aclr-reach-first-point-over {a sweep that starts over the limit is refused} -body {
    fails {pameas::aclr_reach {10.0 10.25} {-39.0 -45.0} -40} {*at the sweep's first point*}
} -result ok

test aclr-reach-never-over {a sweep that never crosses the limit is refused} -body {
    fails {pameas::aclr_reach {10.0 10.25} {-50.0 -45.0} -40} {*stays under -40 dBc*}
} -result ok
