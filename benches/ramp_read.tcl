# RAMP RUN PER CYCLE
# Source, load and supplies of a run of ramp_drive.spice, per carrier cycle with
# the two holds dropped, and the ramp's figures read from them.
source [file join [pwd] benches carrier.tcl]

# The -40 dBm hold spans the whole cycles that fit in 100 ns, and its second half
# gives the small-signal reference. The -21 dBm hold that follows lasts 100 ns.
set referenceTime 100e-9
set holdTime 100e-9

# The simulator leaves about 0.1 deg rms of cycle-to-cycle phase noise, so AM-PM
# is read after a running mean over about 0.1 dB of drive, an odd number of cycles
# near 25 ns of the ramp (21 at 836.5 MHz, 23 at 897.5 MHz).
set smoothCycles [expr {2 * int(12.5e-9 * $frequency) + 1}]
set spanStart -20.0

# The envelope tables of the IMD3 estimate and of the model need drive past P1dB.
set reachMinimum 3.0

proc read_ramp {raw} {
    global frequency referenceTime holdTime smoothCycles spanStart reachMinimum
    set times [pameas::vector $raw time]
    set perCycle [pameas::samples_per_cycle [pameas::time_step $times] $frequency]
    set referenceCycles [expr {int(floor($referenceTime * $frequency))}]
    set hold [expr {$referenceCycles + int(ceil($holdTime * $frequency))}]
    set allSource [pameas::cycles $times [pameas::vector $raw v(source)] $frequency]
    set allOutput [pameas::cycles $times [pameas::vector $raw v(rfout)] $frequency]

    # SMALL-SIGNAL REFERENCE
    # The two quarters of the hold's second half agree when it has settled.
    set half [expr {$referenceCycles / 2}]
    set quarter [expr {$referenceCycles * 3 / 4}]
    set last [expr {$referenceCycles - 1}]
    set reference [pameas::held_gain $allSource $allOutput $half $last 50.0 50.0]
    set settle [expr {[pameas::held_gain $allSource $allOutput $quarter $last 50.0 50.0] -
                      [pameas::held_gain $allSource $allOutput $half [expr {$quarter - 1}] 50.0 50.0]}]

    set source [pameas::trimmed $allSource $hold]
    set output [pameas::trimmed $allOutput $hold]
    set supplies [pameas::supply_means $raw {vdd vvdd vddpa vvddpa} $perCycle $hold]
    set figures [pameas::ramp_figures $source $output $supplies 50.0 50.0 $spanStart $smoothCycles $reference]
    lassign [pameas::ramp_reach $figures $reachMinimum] end reach
    return [dict create times $times perCycle $perCycle hold $hold source $source \
                output $output supplies $supplies figures $figures end $end reach $reach \
                reference_settle_db $settle]
}
