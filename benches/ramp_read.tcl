# RAMP RUN PER CYCLE
# Source, load and supplies of a run of ramp_drive.spice, per carrier cycle with
# the 100 ns hold dropped, and the ramp's figures read from them.
source [file join [pwd] benches carrier.tcl]
set holdTime 100e-9

# The simulator leaves about 0.1 deg rms of cycle-to-cycle phase noise, so AM-PM
# is read after a running mean over about 0.1 dB of drive, an odd number of cycles
# near 25 ns of the ramp (21 at 836.5 MHz, 23 at 897.5 MHz).
set smoothCycles [expr {2 * int(12.5e-9 * $frequency) + 1}]
set spanStart -20.0

# The envelope tables of the IMD3 estimate and of the model need drive past P1dB.
set reachMinimum 3.0

proc read_ramp {raw} {
    global frequency holdTime smoothCycles spanStart reachMinimum
    set times [pameas::vector $raw time]
    set perCycle [pameas::samples_per_cycle [pameas::time_step $times] $frequency]
    set hold [expr {int(ceil($holdTime * $frequency))}]
    set source [pameas::trimmed [pameas::cycles $times [pameas::vector $raw v(source)] $frequency] $hold]
    set output [pameas::trimmed [pameas::cycles $times [pameas::vector $raw v(rfout)] $frequency] $hold]
    set supplies [pameas::supply_means $raw {vdd vvdd vddpa vvddpa} $perCycle $hold]
    set figures [pameas::ramp_figures $source $output $supplies 50.0 50.0 $spanStart $smoothCycles]
    lassign [pameas::ramp_reach $figures $reachMinimum] end reach
    return [dict create times $times perCycle $perCycle hold $hold source $source \
                output $output supplies $supplies figures $figures end $end reach $reach]
}
