namespace eval pameas {
    variable chipRate 3.84e6
    variable rollOff 0.22
}

# POWER OF TWO
proc pameas::power_of_two {value} {
    return [expr {[string is entier -strict $value] && $value >= 1 && ($value & ($value - 1)) == 0}]
}

# TRANSFORM TABLES
# Bit-reversed order and the twiddles exp(-j*2*pi*k/size) for k below size/2,
# kept for each size once built.
proc pameas::fft_tables {size} {
    variable pi
    variable fftTables
    if {[info exists fftTables($size)]} {
        return $fftTables($size)
    }
    set order {0}
    for {set width 1} {$width < $size} {set width [expr {2 * $width}]} {
        set doubled [lmap index $order {expr {2 * $index}}]
        lappend doubled {*}[lmap index $order {expr {2 * $index + 1}}]
        set order $doubled
    }
    set cosines {}
    set sines {}
    for {set index 0} {$index < $size / 2} {incr index} {
        set angle [expr {2.0 * $pi * $index / $size}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {-sin($angle)}]
    }
    set fftTables($size) [list $order $cosines $sines]
    return $fftTables($size)
}

# COMPLEX FFT
# Radix-2, decimation in time, on lists of real and imaginary parts. Returns
# {real imaginary}. The inverse is scaled by 1/size and is taken as the forward
# transform of the input with its parts swapped, its output swapped back.
proc pameas::fft {real imaginary {inverse 0}} {
    set size [llength $real]
    if {[llength $imaginary] != $size} {
        error "real and imaginary parts differ in length: $size and [llength $imaginary]"
    }
    if {![power_of_two $size]} {
        error "transform length $size is not a power of two"
    }
    if {$inverse} {
        lassign [fft $imaginary $real] swappedReal swappedImaginary
        set scale [expr {1.0 / $size}]
        return [list [lmap value $swappedImaginary {expr {$value * $scale}}] \
                    [lmap value $swappedReal {expr {$value * $scale}}]]
    }
    lassign [fft_tables $size] order cosines sines
    set re [lmap index $order {lindex $real $index}]
    set im [lmap index $order {lindex $imaginary $index}]
    set stages 0
    while {(1 << $stages) < $size} {
        incr stages
    }

    # odd stage count: one plain stage of unit twiddles first
    set half 1
    if {$stages % 2} {
        for {set a 0} {$a < $size} {incr a 2} {
            set b [expr {$a + 1}]
            set ar [lindex $re $a]
            set ai [lindex $im $a]
            set br [lindex $re $b]
            set bi [lindex $im $b]
            lset re $a [expr {$ar + $br}]
            lset im $a [expr {$ai + $bi}]
            lset re $b [expr {$ar - $br}]
            lset im $b [expr {$ai - $bi}]
        }
        set half 2
    }

    # two radix-2 stages a pass
    # Fusing the stages of half-width h and 2h halves the lindex and lset
    # traffic, which is most of the time taken. The second stage's twiddle on
    # the fourth point is the first's times -j.
    for {} {$half < $size} {set half [expr {4 * $half}]} {
        set span [expr {4 * $half}]
        set firstStride [expr {$size / (2 * $half)}]
        set secondStride [expr {$size / $span}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set ur [lindex $cosines [expr {$offset * $firstStride}]]
            set ui [lindex $sines [expr {$offset * $firstStride}]]
            set vr [lindex $cosines [expr {$offset * $secondStride}]]
            set vi [lindex $sines [expr {$offset * $secondStride}]]
            for {set a $offset} {$a < $size} {incr a $span} {
                set b [expr {$a + $half}]
                set c [expr {$b + $half}]
                set d [expr {$c + $half}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set cr [lindex $re $c]
                set ci [lindex $im $c]
                set dr [lindex $re $d]
                set di [lindex $im $d]
                set tr [expr {$ur * $br - $ui * $bi}]
                set ti [expr {$ur * $bi + $ui * $br}]
                set br [expr {$ar - $tr}]
                set bi [expr {$ai - $ti}]
                set ar [expr {$ar + $tr}]
                set ai [expr {$ai + $ti}]
                set tr [expr {$ur * $dr - $ui * $di}]
                set ti [expr {$ur * $di + $ui * $dr}]
                set dr [expr {$cr - $tr}]
                set di [expr {$ci - $ti}]
                set cr [expr {$cr + $tr}]
                set ci [expr {$ci + $ti}]
                set tr [expr {$vr * $cr - $vi * $ci}]
                set ti [expr {$vr * $ci + $vi * $cr}]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
                lset re $c [expr {$ar - $tr}]
                lset im $c [expr {$ai - $ti}]
                set tr [expr {$vr * $di + $vi * $dr}]
                set ti [expr {$vi * $di - $vr * $dr}]
                lset re $b [expr {$br + $tr}]
                lset im $b [expr {$bi + $ti}]
                lset re $d [expr {$br - $tr}]
                lset im $d [expr {$bi - $ti}]
            }
        }
    }
    return [list $re $im]
}

# ROOT-RAISED-COSINE RESPONSE
# Amplitude at an offset of frequency Hz from the channel centre: roll-off 0.22
# at 3.84 Mchip/s, unity in the pass band.
proc pameas::rrc_gain {frequency} {
    variable pi
    variable chipRate
    variable rollOff
    set offset [expr {abs($frequency)}]
    set inner [expr {(1.0 - $rollOff) * $chipRate / 2.0}]
    set outer [expr {(1.0 + $rollOff) * $chipRate / 2.0}]
    if {$offset <= $inner} {
        return 1.0
    }
    if {$offset >= $outer} {
        return 0.0
    }
    return [expr {cos($pi * ($offset - $inner) / (2.0 * $rollOff * $chipRate))}]
}

# POWER THROUGH THE CHANNEL FILTER
# Mean-square amplitude of the record after the root-raised-cosine filter
# centred at centre Hz, from its spectrum: sum |X(k)|^2 * gain^2 / size^2.
# Only the bins inside the filter are visited.
proc pameas::filtered_power {re im rateHz centre} {
    variable chipRate
    variable rollOff
    set size [llength $re]
    set spacing [expr {double($rateHz) / $size}]
    set outer [expr {(1.0 + $rollOff) * $chipRate / 2.0}]
    set first [expr {int(ceil(($centre - $outer) / $spacing))}]
    set last [expr {int(floor(($centre + $outer) / $spacing))}]
    set sum 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        set gain [rrc_gain [expr {$bin * $spacing - $centre}]]
        if {$gain == 0.0} {
            continue
        }
        set index [expr {$bin < 0 ? $bin + $size : $bin}]
        set real [lindex $re $index]
        set imaginary [lindex $im $index]
        set power [expr {$real * $real + $imaginary * $imaginary}]
        set sum [expr {$sum + $power * $gain * $gain}]
    }
    return [expr {$sum / (double($size) * $size)}]
}

# ADJACENT-CHANNEL LEAKAGE RATIO
# Reads a periodic complex-envelope record, one that holds whole periods of its
# signal as wcdma_uplink makes it and a memoryless model keeps it: the power
# through the channel filter and through the same filter at +-5 MHz and
# +-10 MHz, in dBc. The worse (larger) side of each pair is aclr1_dbc and
# aclr2_dbc, with its side.
#
# A record shorter than 1024 chips (about 225 bins across the filter's
# 844.8 kHz roll-off) is refused. The filter's pass band holds about one bin per
# chip of the record, and on random data each bin's power is itself random, so
# the reading spreads as 1/sqrt(chips). Seeds 1 to 12 of wcdma_uplink at 8
# samples a chip, through y = x - 0.11*x*|x|^2, spread the worse ACLR1 (near
# -34.8 dBc) with a standard deviation of 0.17 dB at 1024 chips, 0.065 dB at
# 4096 and 0.042 dB at 8192.
#
# A side with no power above 1e-20 of the channel power reads that floor,
# -200 dBc, and is named in at_floor. Rounding in the transforms lies near
# -316 dBc, so a side at the floor reads it exactly, never the log of zero.
proc pameas::aclr {i q rateHz} {
    variable chipRate
    variable rollOff
    set minimumChips 1024
    set floor 1e-20

    set size [llength $i]
    if {[llength $q] != $size} {
        error "i and q differ in length: $size and [llength $q]"
    }
    if {![power_of_two $size]} {
        error "record length $size is not a power of two"
    }
    if {![finite $rateHz] || $rateHz <= 0} {
        error "sample rate is not a positive number: $rateHz"
    }
    set reach [expr {10e6 + (1.0 + $rollOff) * $chipRate / 2.0}]
    if {$rateHz / 2.0 < $reach} {
        error "sample rate [format %.4g $rateHz] Hz cannot hold the second adjacent channel, which reaches [format %.4g $reach] Hz"
    }
    set chips [expr {$chipRate * $size / $rateHz}]
    if {$chips < $minimumChips} {
        error "the record spans [format %.1f $chips] chips ([format %.1f [expr {$rollOff * $chips}]] bins across the filter's roll-off), fewer than $minimumChips"
    }

    # samples checked only when the sum fails
    set total 0.0
    if {[catch {
        foreach a $i b $q {
            set total [expr {$total + $a * $a + $b * $b}]
        }
    }] || ![finite $total]} {
        set index 0
        foreach a $i b $q {
            if {![finite $a] || ![finite $b]} {
                error "sample $index is not a number: $a $b"
            }
            incr index
        }
        error "the record's power is not a number"
    }

    lassign [fft $i $q] re im
    set channel [filtered_power $re $im $rateHz 0.0]
    if {$channel <= 0} {
        error "no power in the channel"
    }
    set result [dict create channel_power $channel floor_dbc [expr {10.0 * log10($floor)}]]
    set atFloor {}
    foreach name {aclr1_lower aclr1_upper aclr2_lower aclr2_upper} centre {-5e6 5e6 -10e6 10e6} {
        set adjacent [filtered_power $re $im $rateHz $centre]
        if {$adjacent <= $floor * $channel} {
            set adjacent [expr {$floor * $channel}]
            lappend atFloor $name
        }
        dict set result ${name}_dbc [expr {10.0 * log10($adjacent / $channel)}]
    }
    foreach pair {aclr1 aclr2} {
        lassign [worst max [list lower [dict get $result ${pair}_lower_dbc] upper [dict get $result ${pair}_upper_dbc]]] side dbc
        dict set result ${pair}_dbc $dbc
        dict set result ${pair}_side $side
    }
    dict set result at_floor $atFloor
    return $result
}

# REACH UNDER AN ACLR LIMIT
# values (dBc) against rising powers on a fixed grid. The reach is the highest
# power below which every value stays at or under the limit: the point before
# the first one over it. Returns its index. The first point over the limit, or
# none over it, is an error, because then the grid does not bracket the reach.
proc pameas::aclr_reach {powers values limit} {
    if {[llength $powers] != [llength $values] || [llength $powers] < 2} {
        error "the reach needs as many ACLR values as powers, and at least two"
    }
    set index 0
    foreach value $values {
        if {![finite $value]} {
            error "ACLR value $index is not a number: $value"
        }
        if {$value > $limit} {
            if {$index == 0} {
                error "ACLR reads [format %.2f $value] dBc at the sweep's first point, over the $limit dBc limit"
            }
            return [expr {$index - 1}]
        }
        incr index
    }
    error "ACLR stays under $limit dBc up to the sweep's last point, [format %.2f [lindex $powers end]] dBm"
}
