set benchName linearizer
source [file join [pwd] benches envelope_runs.tcl]

# The same ramp on the PA and on the PA without the linearizer, each its own
# one-thread ngspice process, so the comparison takes as long as one ramp.
set amplifiers {with pa without pa_nolin}
foreach {name amplifier} $amplifiers {
    write_deck $name ramp_drive.spice {} gear $amplifier
}
run_decks [dict keys $amplifiers]

# AM-PM WITH AND WITHOUT
foreach {name amplifier} $amplifiers {
    set ramp [read_ramp [read_run $name ramp.raw]]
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
