set benchName twotone
source [file join [pwd] benches envelope_runs.tcl]

set toneBackoffDb 6.0
set offsets {below -0.25 centre 0.0 above 0.25}   ;# dB of tone drive about the model's
set lowerTone [expr {$frequency - 2e6}]
set upperTone [expr {$frequency + 2e6}]
set fitFrom 0.2e-6
set halfway 0.7e-6
set fitTo 1.2e-6
set misfitLimit 0.03           ;# residual rms against the waveform's
set toneSettleDb 0.02
set imd3SettleDb 0.25

build_model

# RAMP AND TABLES
set ramp [ramp_table]
set rows [dict get $ramp rows]
set p1dbOut [dict get $ramp figures p1db_dbm]
set target [expr {$p1dbOut - $toneBackoffDb}]
puts [format "p1db_dbm = %.4f" $p1dbOut]
puts [format "tone_target_dbm = %.4f" $target]

# TWO TONES ON THE MODEL
lassign [model_tone_drive $rows $target] toneDrive tone modelDbc modelSide
puts [format "imd3_model_dbc = %.4f" $modelDbc]

# TWO TONES ON THE TRANSISTORS
# Three drives about the model's, each its own one-thread ngspice process.
foreach {name offset} $offsets {
    set amplitude($name) [expr {$toneDrive * pow(10.0, $offset / 20.0)}]
    write_deck $name twotone_drive.spice [list tone_amplitude [format %.9e $amplitude($name)]]
}
run_decks [dict keys $offsets]

# TONES AND PRODUCTS
# The fit over the last 1 us gives the figures. Fits over its two halves show
# whether the bias has settled.
proc transistor_tones {name amplitude} {
    global lowerTone upperTone fitFrom halfway fitTo misfitLimit toneSettleDb imd3SettleDb ohms
    set raw [read_run $name twotone.raw]
    set times [pameas::vector $raw time]
    set output [pameas::vector $raw v(rfout)]

    # Linear interpolation onto the 50 ps output grid reads a tone about 2e-4
    # low from 10 ps steps, the same at the source and at the load.
    set drive [pameas::tone_fit $times [pameas::vector $raw v(source)] [list $lowerTone $upperTone] $fitFrom $fitTo]
    foreach tone [dict get $drive tones] {
        if {abs([lindex $tone 0] - $amplitude) > 1e-3 * $amplitude} {
            error "the source carries tones of [lindex $tone 0] V, not $amplitude V"
        }
    }

    set whole [pameas::two_tone_fit $times $output $lowerTone $upperTone $fitFrom $fitTo]
    set early [pameas::two_tone_fit $times $output $lowerTone $upperTone $fitFrom $halfway]
    set late [pameas::two_tone_fit $times $output $lowerTone $upperTone $halfway $fitTo]
    foreach fit [list $whole $early $late] {
        if {[dict get $fit misfit] > $misfitLimit} {
            error "the fit leaves [format %.1f [expr {100.0 * [dict get $fit misfit]}]] % of the waveform unexplained"
        }
    }
    set toneSettle [expr {20.0 * log10([dict get $late tone] / [dict get $early tone])}]
    set imd3Settle [expr {[dict get $late dbc] - [dict get $early dbc]}]
    if {abs($toneSettle) > $toneSettleDb || abs($imd3Settle) > $imd3SettleDb} {
        error [format "not settled, the tones move %.3f dB and IMD3 %.2f dB from the first half of the fit to the second" \
                   $toneSettle $imd3Settle]
    }
    return [dict create drive_dbm [pameas::dbm_available $amplitude $ohms] \
                tone_dbm [pameas::dbm_delivered [dict get $whole tone] $ohms] \
                imd3_dbc [dict get $whole dbc] side [dict get $whole side] \
                lower_dbc [expr {20.0 * log10([dict get $whole lower_product] / [dict get $whole lower_tone])}] \
                upper_dbc [expr {20.0 * log10([dict get $whole upper_product] / [dict get $whole upper_tone])}] \
                misfit_pct [expr {100.0 * [dict get $whole misfit]}] \
                tone_settle_db $toneSettle imd3_settle_db $imd3Settle]
}

set tonePowers {}
set products {}
foreach {name offset} $offsets {
    if {[catch {transistor_tones $name $amplitude($name)} result]} {
        fail "run $name: $result"
    }
    set run($name) $result
    lappend tonePowers [dict get $result tone_dbm]
    lappend products [dict get $result imd3_dbc]
}
foreach {name offset} $offsets {
    foreach {figure unit} {drive dbm tone dbm imd3 dbc misfit pct tone_settle db imd3_settle db} {
        puts [format "%s_%s_%s = %.4f" $figure $name $unit [dict get $run($name) ${figure}_$unit]]
    }
}

# IMD3 AT THE TARGET TONE POWER
# A parabola through the three runs, read at the target, which they must bracket.
if {[catch {pameas::interpolate_three $tonePowers $products $target} transistorDbc]} {
    fail "the three drives do not give IMD3 at [format %.4f $target] dBm: $transistorDbc"
}
puts [format "imd3_transistor_dbc = %.4f" $transistorDbc]
puts [format "imd3_difference_db = %.4f" [expr {abs($transistorDbc - $modelDbc)}]]
puts "# two tones 4 MHz apart, each [format %.4f $target] dBm at the load; IMD3 is the worse product against the tone beside it"
foreach {name offset} $offsets {
    puts [format "# run %s: lower product %.2f dBc, upper %.2f dBc" $name \
              [dict get $run($name) lower_dbc] [dict get $run($name) upper_dbc]]
}
puts "# the model's two products are equal to rounding, as a memoryless model's are; the $modelSide one was taken"
