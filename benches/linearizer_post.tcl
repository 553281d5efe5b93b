lappend auto_path [file join [pwd] tcl]
package require pameas

set frequency 836.5e6
set holdTime 100e-9

set raw [pameas::read_raw [file join $env(SIGNOFF_DIR) linearizer.raw]]
set times [pameas::vector $raw time]
set perCycle [pameas::samples_per_cycle [pameas::time_step $times] $frequency]
set hold [expr {int(ceil($holdTime * $frequency))}]

set source [pameas::trimmed [pameas::cycles $times [pameas::vector $raw v(source)] $frequency] $hold]
set supplies [pameas::supply_means $raw {vdd vvdd vddpa vvddpa} $perCycle $hold]

# PAE is not read here, because the two amplifiers share the supplies
foreach {name node} {with rfout without rfout2} {
    set output [pameas::trimmed [pameas::cycles $times [pameas::vector $raw v($node)] $frequency] $hold]
    set figures [pameas::ramp_figures $source $output $supplies 50.0 50.0 -20.0]
    set ampm($name) [dict get $figures ampm_deg]
    puts [format "ampm_%s_deg = %.4f" $name $ampm($name)]
    set phase [dict get $figures phase]
    set shift [expr {[lindex $phase [dict get $figures last]] - [lindex $phase [dict get $figures first]]}]
    puts [format "phase_shift_%s_deg = %.4f" $name $shift]
    puts [format "p1db_%s_dbm = %.4f" $name [dict get $figures p1db_dbm]]
}
puts [format "ampm_ratio = %.4f" [expr {$ampm(without) / $ampm(with)}]]
