set benchName model
source [file join [pwd] benches envelope_runs.tcl]

set backoffDb 3.0
set settledCycles 20
set driftCycles [expr {int(round(100e-9 * $frequency))}]   ;# the same window 100 ns earlier
set toneBackoffDb 6.0
set spacings {4mhz 4e6 10mhz 10e6}
# make spacing adds a third spacing for the datasheet's curve, outside CI
if {[info exists env(SIGNOFF_EXTRA_SPACING)]} {
    set extra $env(SIGNOFF_EXTRA_SPACING)
    if {![pameas::finite $extra] || $extra < 0.5e6 || $extra > 20e6} {
        fail "extra tone spacing $extra Hz lies outside 0.5 to 20 MHz"
    }
    lappend spacings [format %gmhz [expr {$extra / 1e6}]] $extra
}
set targetReachDb 0.1          ;# largest miss of the target tone on the transistors
set slopeStepDb 0.1

# W-CDMA UPLINK
# 4096 chips at 8 samples a chip hold the second adjacent channel and repeat
# ACLR1 within 0.2 dB from seed to seed. The mean input power steps on a fixed
# 0.25 dB grid from 10 dB under input P1dB, or lower where ACLR1 is not clear
# of the tighter limit there, eight points to a model run, until ACLR1 passes
# the looser limit or the peaks would leave the table.
set uplinkSeed 1
set uplinkChips 4096
set uplinkOversample 8
set aclrStepDb 0.25
set aclrStartDb -10.0
set aclrBatch 8
set aclrLimits {33 -33 40 -40}
set aclrClearDb 5.0            ;# the first point must lie this far under the tighter limit

build_model

# RAMP
set ramp [ramp_run]
set figures [dict get $ramp figures]
set p1dbIn [dict get $figures p1db_in_dbm]
set p1dbOut [dict get $figures p1db_dbm]
set target [expr {$p1dbOut - $toneBackoffDb}]
puts [format "p1db_dbm = %.4f" $p1dbOut]
puts [format "p1db_in_dbm = %.4f" $p1dbIn]
puts [format "ramp_end_dbm = %.4f" [dict get $ramp end]]
puts [format "boost_p1db_ua = %.4f" [dict get $ramp boost_p1db_ua]]
puts [format "boost_end_ua = %.4f" [lindex [dict get $ramp boost] end]]
puts "table_rows = [llength [dict get $ramp rows]]"

# TRANSISTOR RUNS BESIDE THE BOOST GRID
# The constant drive for the model's agreement, and two tones at each spacing.
# The ramp's table alone, without the boost's memory, sets the tones' drive for
# the target, so that these runs start with the grid. They land within a few
# hundredths of a dB of the target, and the model is then read at the
# transistors' own tone power.
set drive [expr {$p1dbIn - $backoffDb}]
set amplitude [expr {sqrt(8.0 * $ohms * 1e-3 * pow(10.0, $drive / 10.0))}]
write_deck cw cw_drive.spice [list cw_amplitude [format %.9e $amplitude]]
set memoryless [pameas::memoryless_table [dict get $ramp rows]]
pameas::write_table [file join $runDir model.table] $memoryless \
    "AM-AM and AM-PM of the slow ramp alone, to set the two-tone runs' drive"
foreach {name spacing} $spacings {
    set toneDrive($name) [lindex [model_tone_drive $memoryless $target $spacing] 0]
    tone_deck tones_$name $toneDrive($name) $spacing
}
run_decks [concat [grid_decks $ramp] cw [lmap {name spacing} $spacings {string cat tones_ $name}]]

# MODEL TABLE
set model [boost_model $ramp]
set table [dict get $model table]
foreach level [dict get $model grid] name {none p1db above} {
    puts [format "grid_%s_ua = %.4f" $name [dict get $level boost]]
}
puts [format "grid_miss_ua = %.4f" [dict get $model miss_ua]]
puts [format "grid_check_db = %.4f" [dict get $model check_db]]
puts [format "grid_check_deg = %.4f" [dict get $model check_deg]]
puts "# grid_check compares the level without boost with the ramp at the [dict get $model check_count] held drives where the settled boost is under 2 uA or a tenth of its value at P1dB"
puts [format "boost_tau_ns = %.4f" [dict get $table tau_ns]]
puts [format "boost_gain = %.4f" [dict get $table gain]]

# CONSTANT DRIVE ON THE TRANSISTORS
set raw [read_run cw cw.raw]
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
lassign [lindex [run_model cw [pameas::constant_drive $amplitude] 1e-9] 0] i q
set modelGain [expr {20.0 * log10(hypot($i, $q) / $amplitude)}]
set modelPhase [expr {atan2($q, $i) * 180.0 / acos(-1.0)}]
puts [format "model_gain_db = %.4f" $modelGain]
puts [format "model_phase_deg = %.4f" $modelPhase]
lassign [pameas::model_errors [dict get $transistors gain_db] [dict get $transistors phase_deg] \
             $modelGain $modelPhase] gainError phaseError
puts [format "gain_error_db = %.4f" $gainError]
puts [format "phase_error_deg = %.4f" $phaseError]

# TWO TONES ON THE MODEL
lassign [model_tone_drive $table $target 4e6] - tone dbc side
puts [format "imd3_tone_dbm = %.4f" [pameas::dbm_delivered $tone $ohms]]
puts [format "imd3_dbc = %.4f" $dbc]
puts "# imd3_dbc is taken on the model, two tones 4 MHz apart; the $side product is the worse"

# TWO TONES ON THE TRANSISTORS AGAINST THE MODEL
# Each spacing's difference is taken at the transistors' own tone power. The
# transistors' figure at the target is read with the model's slope over the few
# hundredths of a dB between.
foreach {name spacing} $spacings {
    if {[catch {transistor_tones tones_$name $toneDrive($name) $spacing} run]} {
        fail "the $name two-tone run: $run"
    }
    set toneDbm [dict get $run tone_dbm]
    if {abs($toneDbm - $target) > $targetReachDb} {
        fail [format "the %s two-tone run's tones are %.3f dBm, more than %.2f dB from the %.3f dBm target" \
                  $name $toneDbm $targetReachDb $target]
    }
    lassign [model_tone_drive $table $toneDbm $spacing] - - modelDbc modelSide
    lassign [model_tone_drive $table [expr {$toneDbm + $slopeStepDb}] $spacing] - - aboveDbc
    lassign [model_tone_drive $table [expr {$toneDbm - $slopeStepDb}] $spacing] - - belowDbc
    set slope [expr {($aboveDbc - $belowDbc) / (2.0 * $slopeStepDb)}]
    foreach {figure unit} {tone dbm lower dbc upper dbc misfit pct tone_settle db imd3_settle db} {
        puts [format "imd3_%s_%s_%s = %.4f" $name $figure $unit [dict get $run ${figure}_$unit]]
    }
    puts [format "imd3_%s_transistor_dbc = %.4f" $name [expr {[dict get $run imd3_dbc] + $slope * ($target - $toneDbm)}]]
    puts [format "imd3_%s_model_dbc = %.4f" $name $modelDbc]
    puts [format "imd3_%s_difference_db = %.4f" $name [expr {abs([dict get $run imd3_dbc] - $modelDbc)}]]
    puts "# $name: the transistors' worse product is the [dict get $run side] one, the model's the $modelSide one; slope [format %.2f $slope] dB/dB"
}

# W-CDMA ACLR ON THE MODEL
set uplink [pameas::wcdma_uplink $uplinkSeed $uplinkChips $uplinkOversample]
set samples [lmap a [dict get $uplink i] b [dict get $uplink q] {list $a $b}]
set peak 0.0
foreach sample $samples {
    set peak [expr {max($peak, hypot([lindex $sample 0], [lindex $sample 1]))}]
}
set limitDbm [expr {10.0 * log10(pow((1.0 - 1e-6) * [lindex [dict get $table rows] end 0] / $peak, 2) / (8.0 * $ohms) / 1e-3)}]
set startDbm [expr {$aclrStepDb * ceil(($p1dbIn + $aclrStartDb) / $aclrStepDb)}]
puts [format "uplink_peak_db = %.4f" [expr {20.0 * log10($peak)}]]
puts [format "aclr_last_input_dbm = %.4f" $limitDbm]

# Runs the model over the uplink at each mean input power in dbms and returns
# {input dBm, output dBm through the channel filter, ACLR1, ACLR2} for each.
proc aclr_points {dbms} {
    global runDir ohms uplink samples
    set scales [file join $runDir uplink.scales]
    set channel [open $scales w]
    foreach dbm $dbms {
        puts $channel [format %.12e [expr {sqrt(8.0 * $ohms * 1e-3 * pow(10.0, $dbm / 10.0))}]]
    }
    close $channel
    set response [run_model uplink $samples [expr {1.0 / [dict get $uplink rate_hz]}] [list +lead=64 +scales=$scales]]
    set size [llength $samples]
    set pass 0
    set points {}
    foreach dbm $dbms {
        set part [lrange $response [expr {$pass * $size}] [expr {($pass + 1) * $size - 1}]]
        if {[catch {pameas::aclr [lmap s $part {lindex $s 0}] [lmap s $part {lindex $s 1}] [dict get $uplink rate_hz]} reading]} {
            fail "ACLR at [format %.2f $dbm] dBm in: $reading"
        }
        lappend points [list $dbm [expr {10.0 * log10([dict get $reading channel_power] / (2.0 * $ohms) / 1e-3)}] \
                            [dict get $reading aclr1_dbc] [dict get $reading aclr2_dbc]]
        incr pass
    }
    return $points
}

# START CLEAR OF THE LIMITS
# The sweep starts where ACLR1 lies well under the tighter limit, 5 dB lower at
# a time where it does not.
set tightest [tcl::mathfunc::min {*}[dict values $aclrLimits]]
set loosest [tcl::mathfunc::max {*}[dict values $aclrLimits]]
for {set try 0} {$try < 4} {incr try} {
    set first [lindex [aclr_points [list $startDbm]] 0 2]
    if {$first <= $tightest - $aclrClearDb} {
        break
    }
    set startDbm [expr {$startDbm - 5.0}]
}
if {$first > $tightest - $aclrClearDb} {
    fail [format "ACLR1 reads %.2f dBc 20 dB under the sweep's usual start, not %.1f dB clear of %d dBc" \
              $first $aclrClearDb $tightest]
}

set powers {}
set inputs {}
set aclr1 {}
set aclr2 {}
set point 0
while 1 {
    set batch {}
    while {[llength $batch] < $aclrBatch} {
        set dbm [expr {$startDbm + $aclrStepDb * $point}]
        if {$dbm > $limitDbm} {
            break
        }
        lappend batch $dbm
        incr point
    }
    if {[llength $batch] == 0} {
        break
    }
    foreach reading [aclr_points $batch] {
        lassign $reading dbm power first second
        lappend inputs $dbm
        lappend powers $power
        lappend aclr1 $first
        lappend aclr2 $second
    }
    if {[tcl::mathfunc::max {*}$aclr1] > $loosest} {
        break
    }
}
if {[llength $aclr1] == 0} {
    fail "the uplink's peaks leave the table below the sweep's first point"
}
puts [format "aclr_first_dbc = %.4f" [lindex $aclr1 0]]
# Where ACLR1 stays under a limit until the uplink's peaks reach the table's
# end, the sweep's last point is printed as a bound, with reached 0.
foreach {name limit} $aclrLimits {
    if {[tcl::mathfunc::max {*}$aclr1] <= $limit} {
        set index [expr {[llength $powers] - 1}]
        puts "aclr${name}_reached = 0"
        puts "# ACLR1 stays under $limit dBc up to the table's end, so aclr${name} figures are those of the sweep's last point"
    } elseif {[catch {pameas::aclr_reach $powers $aclr1 $limit} index]} {
        fail "ACLR1 against $limit dBc: $index"
    } else {
        puts "aclr${name}_reached = 1"
    }
    puts [format "aclr%s_pout_dbm = %.4f" $name [lindex $powers $index]]
    puts [format "aclr%s_pin_dbm = %.4f" $name [lindex $inputs $index]]
    puts [format "aclr%s_backoff_db = %.4f" $name [expr {$p1dbOut - [lindex $powers $index]}]]
    puts [format "aclr%s_aclr1_dbc = %.4f" $name [lindex $aclr1 $index]]
    puts [format "aclr%s_aclr2_dbc = %.4f" $name [lindex $aclr2 $index]]
}
puts "# ACLR on the model: a W-CDMA uplink, seed $uplinkSeed, $uplinkChips chips, the power through the channel's filter"
puts "# aclrNN_pout_dbm is the highest output power below which ACLR1 stays at -NN dBc or under, on a [format %.2f $aclrStepDb] dB grid of input power"

# SWEEP FOR THE DATASHEET
set channel [open [file join $runDir aclr.csv] w]
puts $channel "input_dbm,output_dbm,aclr1_dbc,aclr2_dbc"
foreach a $inputs b $powers c $aclr1 d $aclr2 {
    puts $channel [format "%.3f,%.4f,%.4f,%.4f" $a $b $c $d]
}
close $channel
