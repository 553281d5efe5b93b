set benchName model
source [file join [pwd] benches envelope_runs.tcl]

set backoffDb 3.0
set settledCycles 20
set driftCycles [expr {int(round(100e-9 * $frequency))}]   ;# the same window 100 ns earlier
set toneBackoffDb 6.0

build_model

# RAMP AND TABLES
set ramp [ramp_table]
set rows [dict get $ramp rows]
set figures [dict get $ramp figures]
set p1dbIn [dict get $figures p1db_in_dbm]
set p1dbOut [dict get $figures p1db_dbm]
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
lassign [model_tone_drive $rows [expr {$p1dbOut - $toneBackoffDb}]] toneDrive tone dbc side
puts [format "imd3_tone_dbm = %.4f" [pameas::dbm_delivered $tone $ohms]]
puts [format "imd3_dbc = %.4f" $dbc]
puts "# imd3_dbc is taken on the model, two tones 4 MHz apart; the $side product is the worse"
