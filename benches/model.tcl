lappend auto_path [file join [pwd] tcl]
package require pameas

source [file join [pwd] benches ramp_read.tcl]

set root [pwd]
set runDir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set ohms 50.0

set backoffDb 3.0
set settledCycles 20
set driftCycles 84             ;# the same window 100 ns earlier
set toneSamples 256
set toneBackoffDb 6.0
set bisectionSteps 40

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# MODEL BUILD
set sources [list $root/model/pa_envelope.sv $root/model/pa_envelope_run.sv]
if {[catch {exec -ignorestderr iverilog -g2012 -o [file join $runDir model.vvp] {*}$sources} message]} {
    fail "iverilog failed: $message"
}

# TRANSISTOR RUNS
# Each deck includes signoff's header and netlist, the PA and one drive file.
# Trapezoidal steps of 10 ps run four times faster than the ramp bench's Gear
# steps of 5 ps; the design notes give their check against 5 ps.
proc simulate {name drive rawName {parameters {}}} {
    global root runDir env
    set folder [file join $runDir $name]
    file mkdir $folder
    set deck [open [file join $folder $name.sp] w]
    puts $deck "digstack $name run for the envelope model"
    puts $deck ".option num_threads=1 interp method=trap"
    puts $deck ".param step_max=10p"
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/cells/pa.spice"
    foreach {parameter value} $parameters {
        puts $deck ".param $parameter=$value"
    }
    puts $deck "x1 RFIN RFOUT VDD VDDPA 0 IREF PD pa"
    puts $deck ".include $root/benches/supplies.spice"
    puts $deck ".include $root/benches/$drive"
    puts $deck ".end"
    close $deck
    if {[catch {exec sh -c "cd $folder && exec ngspice -b $name.sp >run.log 2>&1"} message]} {
        fail "ngspice failed on $name: $message (see $folder/run.log)"
    }
    set raw [file join $folder $rawName]
    if {![file exists $raw]} {
        fail "ngspice wrote no $raw"
    }
    return [pameas::read_raw $raw]
}

# MODEL RUNS
proc run_model {name samples} {
    global runDir
    set stimulus [file join $runDir $name.stimulus]
    set response [file join $runDir $name.response]
    file delete $response
    pameas::write_samples $stimulus $samples
    if {[catch {exec -ignorestderr vvp -n [file join $runDir model.vvp] +table=[file join $runDir model.table] \
                    +stimulus=$stimulus +response=$response} message]} {
        fail "the model failed on $name: $message"
    }
    set result [pameas::read_samples $response]
    if {[llength $result] != [llength $samples]} {
        fail "the model gave [llength $result] samples for [llength $samples] on $name"
    }
    return $result
}

# RAMP AND TABLES
set ramp [read_ramp [simulate ramp ramp_drive.spice ramp.raw]]
set source [dict get $ramp source]
set output [dict get $ramp output]
set figures [dict get $ramp figures]
set p1dbIn [dict get $figures p1db_in_dbm]
set p1dbOut [dict get $figures p1db_dbm]

set rows [pameas::envelope_table [dict get $source amplitude] [dict get $output amplitude] \
              [dict get $figures phase] 0 [expr {[llength [dict get $figures pin]] - 1}]]
pameas::write_table [file join $runDir model.table] $rows \
    "AM-AM and AM-PM of the PA at corner $corner, from the slow input ramp\ninput amplitude (V, open-circuit source behind 50 ohm), load amplitude (V), phase (deg)"
puts [format "p1db_dbm = %.4f" $p1dbOut]
puts [format "p1db_in_dbm = %.4f" $p1dbIn]
puts [format "ramp_end_dbm = %.4f" [dict get $ramp end]]
puts "table_rows = [llength $rows]"

# CONSTANT DRIVE ON THE TRANSISTORS
set drive [expr {$p1dbIn - $backoffDb}]
set amplitude [expr {sqrt(8.0 * $ohms * 1e-3 * pow(10.0, $drive / 10.0))}]
set raw [simulate cw cw_drive.spice cw.raw [list cw_amplitude [format %.9e $amplitude]]]
set times [pameas::vector $raw time]
set source [pameas::cycles $times [pameas::vector $raw v(source)] $frequency]
set output [pameas::cycles $times [pameas::vector $raw v(rfout)] $frequency]
set transistors [pameas::settled $source $output $settledCycles]
set earlier [pameas::settled $source $output $settledCycles $driftCycles]
puts [format "cw_drive_dbm = %.4f" $drive]
puts [format "cw_gain_db = %.4f" [dict get $transistors gain_db]]
puts [format "cw_phase_deg = %.4f" [dict get $transistors phase_deg]]
puts [format "cw_drift_db = %.5f" [expr {[dict get $transistors gain_db] - [dict get $earlier gain_db]}]]
puts [format "cw_drift_deg = %.5f" [pameas::wrap_degrees [expr {[dict get $transistors phase_deg] - [dict get $earlier phase_deg]}]]]
puts "# cw_drift is the change over the last 100 ns of the constant-drive run"

# THE MODEL AT THE SAME DRIVE
# The ramp's phase is that of the load against the source, so the model's input
# sample is the source amplitude at zero phase.
lassign [lindex [run_model cw [pameas::constant_drive $amplitude]] 0] i q
set modelGain [expr {20.0 * log10(hypot($i, $q) / $amplitude)}]
set modelPhase [expr {atan2($q, $i) * 180.0 / acos(-1.0)}]
puts [format "model_gain_db = %.4f" $modelGain]
puts [format "model_phase_deg = %.4f" $modelPhase]
lassign [pameas::model_errors [dict get $transistors gain_db] [dict get $transistors phase_deg] \
             $modelGain $modelPhase] gainError phaseError
puts [format "gain_error_db = %.4f" $gainError]
puts [format "phase_error_deg = %.4f" $phaseError]

# TWO TONES ON THE MODEL
# Each tone is set to toneBackoffDb below the output P1dB by bisection on its
# drive. The envelope's peak is twice a tone, so the drive stays within half the
# table's last row, less a part in a million for the rounding of the files.
set target [expr {$p1dbOut - $toneBackoffDb}]
set low 0.0
set high [expr {0.5 * (1.0 - 1e-6) * [lindex $rows end 0]}]
proc two_tone {amplitude} {
    global toneSamples
    set response [run_model two_tone [pameas::two_tone_drive $amplitude $toneSamples]]
    return [pameas::imd3_tones $response $toneSamples]
}
lassign [two_tone $high] tone
if {[pameas::dbm_delivered $tone $ohms] < $target} {
    fail "the table ends before each tone reaches [format %.2f $target] dBm"
}
for {set step 0} {$step < $bisectionSteps} {incr step} {
    set middle [expr {0.5 * ($low + $high)}]
    lassign [two_tone $middle] tone
    if {[pameas::dbm_delivered $tone $ohms] < $target} {
        set low $middle
    } else {
        set high $middle
    }
}
lassign [two_tone $high] tone dbc side
puts [format "imd3_tone_dbm = %.4f" [pameas::dbm_delivered $tone $ohms]]
puts [format "imd3_dbc = %.4f" $dbc]
puts "# imd3_dbc is taken on the model, two tones 4 MHz apart; the $side product is the worse"
