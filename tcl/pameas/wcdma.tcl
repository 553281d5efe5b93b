namespace eval pameas {
    variable xPolynomial 0x2000009   ;# D^25 + D^3 + 1
    variable yPolynomial 0x200000F   ;# D^25 + D^3 + D^2 + D + 1
    variable codeShift 16777232
    variable frameChips 38400
}

# OVSF CODE
# C(spreading,index) as a list of +-1, from C(2n,2k) = {C(n,k) C(n,k)} and
# C(2n,2k+1) = {C(n,k) -C(n,k)} (3GPP TS 25.213, Spreading and modulation
# (FDD), section 4.3.1.1).
proc pameas::ovsf_code {spreading index} {
    if {![power_of_two $spreading] || ![string is entier -strict $index] || $index < 0 || $index >= $spreading} {
        error "there is no OVSF code C($spreading,$index)"
    }
    if {$spreading == 1} {
        return {1}
    }
    set parent [ovsf_code [expr {$spreading / 2}] [expr {$index / 2}]]
    if {$index % 2} {
        return [concat $parent [lmap chip $parent {expr {-$chip}}]]
    }
    return [concat $parent $parent]
}

# PARITY OF A WORD
proc pameas::parity {value} {
    foreach shift {32 16 8 4 2 1} {
        set value [expr {$value ^ ($value >> $shift)}]
    }
    return [expr {$value & 1}]
}

proc pameas::polynomial_degree {polynomial} {
    set degree -1
    while {$polynomial >> ($degree + 1)} {
        incr degree
    }
    return $degree
}

# SHIFT REGISTER STEP
# The state holds x(t) in bit 0 up to x(t+degree-1) in its top bit. For the
# polynomial D^degree + sum of c(j)*D^j, x(t+degree) is the sum modulo 2 of the
# x(t+j) whose c(j) is set.
proc pameas::register_step {state polynomial} {
    set degree [polynomial_degree $polynomial]
    set taps [expr {$polynomial & ((1 << $degree) - 1)}]
    return [expr {($state >> 1) | ([parity [expr {$state & $taps}]] << ($degree - 1))}]
}

# PRODUCT MODULO A POLYNOMIAL OVER GF(2)
# A polynomial is an integer, bit j the coefficient of D^j.
proc pameas::polynomial_multiply {first second modulus} {
    set degree [polynomial_degree $modulus]
    set product 0
    for {set bit 0} {($second >> $bit) != 0} {incr bit} {
        if {($second >> $bit) & 1} {
            set product [expr {$product ^ ($first << $bit)}]
        }
    }
    for {set bit [polynomial_degree $product]} {$bit >= $degree} {incr bit -1} {
        if {($product >> $bit) & 1} {
            set product [expr {$product ^ ($modulus << ($bit - $degree))}]
        }
    }
    return $product
}

# D^exponent MODULO A POLYNOMIAL
proc pameas::polynomial_power {exponent modulus} {
    if {![string is entier -strict $exponent] || $exponent < 0} {
        error "exponent is not a whole number: $exponent"
    }
    set result 1
    set base [polynomial_multiply 2 1 $modulus]
    while {$exponent > 0} {
        if {$exponent & 1} {
            set result [polynomial_multiply $result $base $modulus]
        }
        set base [polynomial_multiply $base $base $modulus]
        set exponent [expr {$exponent >> 1}]
    }
    return $result
}

# SHIFT REGISTER ADVANCE
# The state steps on, found by polynomial arithmetic instead of stepping. Every
# sequence of the register obeys its recursion, so with D^steps = r(D) modulo
# the polynomial, x(t+steps) = sum of r(j)*x(t+j). Bit m of the advanced state
# is then the parity of r against the state m steps on from this one.
proc pameas::register_advance {state polynomial steps} {
    set degree [polynomial_degree $polynomial]
    set remainder [polynomial_power $steps $polynomial]
    set advanced 0
    for {set bit 0} {$bit < $degree} {incr bit} {
        set advanced [expr {$advanced | ([parity [expr {$state & $remainder}]] << $bit)}]
        set state [register_step $state $polynomial]
    }
    return $advanced
}

# LONG SCRAMBLING CODE
# TS 25.213, Spreading and modulation (FDD), section 4.3.2.2: x starts from the code number's 24 bits, lowest
# first, with x(24) = 1, y starts from 25 ones, and z = x + y modulo 2 is read
# as +1 for 0 and -1 for 1. Returns {C_long,1 C_long,2} over count chips from
# the frame's start, C_long,2 being z 16777232 chips on.
proc pameas::long_code {number count} {
    variable xPolynomial
    variable yPolynomial
    variable codeShift
    if {![string is entier -strict $number] || $number < 0 || $number >= (1 << 24)} {
        error "scrambling code number is not a 24-bit number: $number"
    }
    set x [expr {$number | (1 << 24)}]
    set y [expr {(1 << 25) - 1}]
    set shiftedX [register_advance $x $xPolynomial $codeShift]
    set shiftedY [register_advance $y $yPolynomial $codeShift]
    set first {}
    set second {}
    for {set chip 0} {$chip < $count} {incr chip} {
        lappend first [expr {1 - 2 * (($x ^ $y) & 1)}]
        lappend second [expr {1 - 2 * (($shiftedX ^ $shiftedY) & 1)}]
        set x [register_step $x $xPolynomial]
        set y [register_step $y $yPolynomial]
        set shiftedX [register_step $shiftedX $xPolynomial]
        set shiftedY [register_step $shiftedY $yPolynomial]
    }
    return [list $first $second]
}

# COMPLEX SCRAMBLING CODE
# TS 25.213, Spreading and modulation (FDD), section 4.3.2.1, the HPSK form:
# S(i) = C_long,1(i) * (1 + j*(-1)^i*C_long,2(2*floor(i/2))), restarting with
# each 38400-chip frame. Returns {real imaginary}.
proc pameas::scrambling_code {number count} {
    variable frameChips
    lassign [long_code $number [expr {min($count, $frameChips)}]] first second
    set real {}
    set imaginary {}
    for {set chip 0} {$chip < $count} {incr chip} {
        set index [expr {$chip % $frameChips}]
        set one [lindex $first $index]
        set two [lindex $second [expr {$index & ~1}]]
        lappend real $one
        lappend imaginary [expr {($index & 1 ? -1 : 1) * $one * $two}]
    }
    return [list $real $imaginary]
}

# SEEDED DRAW
# The 32-bit linear congruential generator x = 1664525*x + 1013904223 modulo
# 2^32 (Numerical Recipes in C, section 7.1). Bits are taken from the top of a
# draw: its low bits repeat with short periods.
proc pameas::draw {stateName} {
    upvar 1 $stateName state
    set state [expr {(1664525 * $state + 1013904223) & 0xFFFFFFFF}]
    return $state
}

# W-CDMA UPLINK CHIPS
# The 12.2 kbps uplink reference measurement channel (3GPP TS 25.101, User
# Equipment (UE) radio transmission and reception (FDD), Annex A), spread and
# scrambled as TS 25.213 sections 4.2.1 and 4.3.2 have it: DPDCH at SF 64 on
# C(64,16) with beta_d = 15/15 on I, DPCCH at SF 256 on C(256,0) with
# beta_c = 8/15 on Q, times the complex long scrambling code. Bit 0 is +1.
#
# It is simplified against the standard in these points. The channel bits are
# seeded random bits: the 12.2 kbps transport channel gets no CRC, coding,
# interleaving or rate matching, and the DPCCH carries no pilot, TFCI, FBI or
# TPC fields. The scrambling code number is seeded, not assigned. There is no
# power control and no slot or frame timing beyond the scrambling code
# restarting every 38400 chips.
#
# The first draw of the seed gives the code number (its top 24 bits); then each
# 256 chips draw four DPDCH bits and one DPCCH bit, so that a longer record of a
# seed begins with the shorter one. Returns a dict: i, q (chip values), seed,
# chips, scrambling_code, data_bits, control_bits.
proc pameas::wcdma_chips {seed chips} {
    if {![string is entier -strict $seed]} {
        error "seed is not an integer: $seed"
    }
    if {![power_of_two $chips] || $chips < 256} {
        error "chip count $chips is not a power of two of at least 256"
    }
    set state [expr {$seed & 0xFFFFFFFF}]
    set number [expr {[draw state] >> 8}]
    set dataBits {}
    set controlBits {}
    for {set symbol 0} {$symbol < $chips / 256} {incr symbol} {
        for {set count 0} {$count < 4} {incr count} {
            lappend dataBits [expr {[draw state] >> 31}]
        }
        lappend controlBits [expr {[draw state] >> 31}]
    }

    # spreading
    set dataCode [ovsf_code 64 16]
    set controlCode [ovsf_code 256 0]
    set betaData 1.0
    set betaControl [expr {8.0 / 15.0}]
    lassign [scrambling_code $number $chips] codeReal codeImaginary
    set i {}
    set q {}
    for {set chip 0} {$chip < $chips} {incr chip} {
        set data [expr {$betaData * (1 - 2 * [lindex $dataBits [expr {$chip / 64}]]) * [lindex $dataCode [expr {$chip % 64}]]}]
        set control [expr {$betaControl * (1 - 2 * [lindex $controlBits [expr {$chip / 256}]]) * [lindex $controlCode [expr {$chip % 256}]]}]
        set codeI [lindex $codeReal $chip]
        set codeQ [lindex $codeImaginary $chip]
        lappend i [expr {$data * $codeI - $control * $codeQ}]
        lappend q [expr {$data * $codeQ + $control * $codeI}]
    }
    return [dict create i $i q $q seed $seed chips $chips scrambling_code $number \
                data_bits $dataBits control_bits $controlBits]
}

# W-CDMA UPLINK RECORD
# The chips, zero-stuffed to 3.84 MHz times oversample and shaped by the
# root-raised-cosine filter in the frequency domain over the whole record, so
# the record is periodic and nothing lies beyond the filter's edge. Returns a
# dict: i, q, rate_hz, chips, oversample, seed, scrambling_code, with mean
# |x|^2 = 1.
proc pameas::wcdma_uplink {seed chips oversample} {
    variable chipRate
    variable rollOff
    if {![power_of_two $oversample] || $oversample < 2} {
        error "oversampling $oversample is not a power of two of at least 2"
    }
    set record [wcdma_chips $seed $chips]
    set size [expr {$chips * $oversample}]
    set rate [expr {$chipRate * $oversample}]
    set spacing [expr {$rate / $size}]

    # shaping
    # The spectrum of the zero-stuffed chips is the chips' own transform
    # repeated oversample times, so the short transform is taken and read
    # modulo the chip count.
    lassign [fft [dict get $record i] [dict get $record q]] chipReal chipImaginary
    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    set last [expr {int(floor((1.0 + $rollOff) * $chipRate / 2.0 / $spacing))}]
    for {set bin -$last} {$bin <= $last} {incr bin} {
        set gain [rrc_gain [expr {$bin * $spacing}]]
        if {$gain == 0.0} {
            continue
        }
        set index [expr {$bin < 0 ? $bin + $size : $bin}]
        set source [expr {$bin % $chips}]
        lset re $index [expr {$gain * [lindex $chipReal $source]}]
        lset im $index [expr {$gain * [lindex $chipImaginary $source]}]
    }
    lassign [fft $re $im 1] i q

    # unit mean power
    set total 0.0
    foreach a $i b $q {
        set total [expr {$total + $a * $a + $b * $b}]
    }
    set scale [expr {sqrt($size / $total)}]
    return [dict create i [lmap a $i {expr {$a * $scale}}] q [lmap b $q {expr {$b * $scale}}] \
                rate_hz $rate chips $chips oversample $oversample seed $seed \
                scrambling_code [dict get $record scrambling_code]]
}
