lappend auto_path [file join [pwd] tcl]
package require pameas

set frequency 836.5e6

set raw [pameas::read_raw [file join $env(SIGNOFF_DIR) function.raw]]
set times [pameas::vector $raw time]
set source [pameas::cycles $times [pameas::vector $raw v(source)] $frequency]
set output [pameas::cycles $times [pameas::vector $raw v(rfout)] $frequency]

# GAIN OVER THE WHOLE CYCLES ENDING AT A TIME
proc window_gain {to count} {
    global source output frequency
    set last [expr {int(floor($to * $frequency)) - 1}]
    set first [expr {$last - $count + 1}]
    if {$last >= [llength [dict get $output amplitude]] || $first < 0} {
        error "the run does not cover $count cycles ending at [format %g $to] s"
    }
    set delivered 0.0
    set available 0.0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set out [lindex [dict get $output amplitude] $cycle]
        set in [lindex [dict get $source amplitude] $cycle]
        set delivered [expr {$delivered + $out * $out / 100.0}]
        set available [expr {$available + $in * $in / 400.0}]
    }
    return [expr {10.0 * log10($delivered / $available)}]
}

# fifty cycles ending 1 us after power-down falls at 50 ns
set end 1.05e-6
puts [format "gain_db = %.4f" [window_gain $end 50]]

# isolation while power-down is still high, after the matches have rung up
puts [format "off_gain_db = %.4f" [window_gain 50e-9 24]]

# BIAS SETTLING AFTER POWER-DOWN FALLS
# Time after 50 ns at which each gate's cycle mean last lies more than 2 % of its
# step, or 5 mV, away from the mean of the last 20 cycles.
set release 50e-9
set settlePairs {}
foreach {name node} {driver_gate x1.gd driver_cascode x1.xdrv.g2 linearizer_gate x1.xlin.mpg
                     main_gate x1.gm main_gate2 x1.xmain.g2 main_gate3 x1.xmain.g3 main_gate4 x1.xmain.g4} {
    set stats [pameas::cycles $times [pameas::vector $raw v($node)] $frequency]
    set means [dict get $stats mean]
    set centres [dict get $stats time]
    set final [expr {[tcl::mathop::+ {*}[lrange $means end-19 end]] / 20.0}]
    set start [lindex $means [expr {int(floor($release * $frequency)) - 1}]]
    set band [expr {max(0.02 * abs($final - $start), 5e-3)}]
    set settled $release
    foreach mean $means centre $centres {
        if {$centre > $release && abs($mean - $final) > $band} {
            set settled $centre
        }
    }
    set settle [expr {1e9 * ($settled - $release)}]
    lappend settlePairs $name $settle
    puts [format "settle_%s_ns = %.1f" $name $settle]
}
lassign [pameas::worst max $settlePairs] slowest settle
puts [format "settle_worst_ns = %.1f" $settle]
puts "# settle_worst_ns is set by $slowest"
