lappend auto_path [file join [pwd] tcl]
package require pameas

source [file join [pwd] benches ramp_read.tcl]

set root [pwd]
set runDir $env(SIGNOFF_DIR)

# DECKS
# The same ramp on the PA and on the PA without the linearizer, each its own deck.
set amplifiers {with pa without pa_nolin}
foreach {name amplifier} $amplifiers {
    file mkdir [file join $runDir $name]
    set deck [open [file join $runDir $name ramp.sp] w]
    puts $deck "digstack ramp of $amplifier for the linearizer comparison"
    puts $deck ".option num_threads=1 interp method=gear"
    puts $deck ".param step_max=5p"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/cells/$amplifier.spice"
    puts $deck ".include $root/benches/supplies.spice"
    puts $deck "x1 RFIN RFOUT VDD VDDPA 0 IREF PD $amplifier"
    puts $deck ".include $root/benches/ramp_drive.spice"
    puts $deck ".end"
    close $deck
}

# RUNS SIDE BY SIDE
# Two one-thread ngspice processes, so the comparison takes as long as one ramp.
set running 0
proc finished {name channel} {
    global running failed
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set failed($name) $message
    }
    incr running -1
}
foreach {name amplifier} $amplifiers {
    set channel [open "|sh -c {cd [file join $runDir $name] && exec ngspice -b ramp.sp >run.log 2>&1}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $name $channel]
    incr running
}
while {$running > 0} {
    vwait running
}
foreach {name amplifier} $amplifiers {
    if {[info exists failed($name)]} {
        puts stderr "ngspice failed on $amplifier: $failed($name)"
        exit 1
    }
}

# AM-PM WITH AND WITHOUT
foreach {name amplifier} $amplifiers {
    set ramp [read_ramp [pameas::read_raw [file join $runDir $name ramp.raw]]]
    set figures [dict get $ramp figures]

    set ampm($name) [dict get $figures ampm_deg]
    set phase [dict get $figures phase]
    set shift [expr {[lindex $phase [dict get $figures last]] - [lindex $phase [dict get $figures first]]}]
    puts [format "ampm_%s_deg = %.4f" $name $ampm($name)]
    puts [format "phase_shift_%s_deg = %.4f" $name $shift]
    puts [format "p1db_%s_dbm = %.4f" $name [dict get $figures p1db_dbm]]
    puts [format "pae_%s_pct = %.4f" $name [dict get $figures pae_pct]]
    puts [format "end_%s_dbm = %.4f" $name [dict get $ramp end]]
}
puts [format "ampm_ratio = %.4f" [expr {$ampm(without) / $ampm(with)}]]
