# TRANSISTOR AND MODEL RUNS
# Shared by the command benches that run the whole PA side by side: those that
# set the envelope model against the transistors, and the linearizer
# comparison. The including bench sets benchName first.
lappend auto_path [file join [pwd] tcl]
package require pameas

source [file join [pwd] benches ramp_read.tcl]

set root [pwd]
set runDir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set ohms 50.0
set toneSamples 256

proc fail {message} {
    global benchName
    puts stderr "$benchName bench: $message"
    exit 1
}

# DECKS
# Each deck includes signoff's header and netlist, the amplifier (pa, or
# pa_nolin for the linearizer comparison) and one drive file. Steps of at most
# 10 ps; the model's runs take the trapezoidal rule, whose check against 5 ps
# is in the design notes, and the linearizer comparison takes the ramp bench's
# Gear. A run with --at step_max=5p finds the parameter in signoff's header
# instead.
proc write_deck {name drive {parameters {}} {method trap} {amplifier pa}} {
    global root runDir env frequency
    set folder [file join $runDir $name]
    file mkdir $folder
    set deck [open [file join $folder $name.sp] w]
    puts $deck "digstack $name run of $amplifier"
    puts $deck ".option num_threads=1 interp method=$method"
    if {![info exists env(SIGNOFF_STEP_MAX)]} {
        puts $deck ".param step_max=10p"
    }
    puts $deck ".include $env(SIGNOFF_HEADER)"
    puts $deck ".include $env(SIGNOFF_NETLIST)"
    puts $deck ".include $root/cells/$amplifier.spice"
    foreach {parameter value} $parameters {
        puts $deck ".param $parameter=$value"
    }
    puts $deck "x1 RFIN RFOUT VDD VDDPA 0 IREF PD $amplifier"
    puts $deck ".include $root/benches/supplies.spice"
    foreach file $drive {
        puts $deck ".include $root/benches/$file"
    }
    puts $deck ".param f0=$frequency"
    puts $deck ".end"
    close $deck
}

# RUNS SIDE BY SIDE
# One one-thread ngspice process for each deck named, all at once.
proc run_decks {names} {
    global runDir running failed
    array unset failed
    set running 0
    foreach name $names {
        set folder [file join $runDir $name]
        set channel [open "|sh -c {cd $folder && exec ngspice -b $name.sp >run.log 2>&1}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list deck_finished $name $channel]
        incr running
    }
    while {$running > 0} {
        vwait running
    }
    foreach name $names {
        if {[info exists failed($name)]} {
            fail "ngspice failed on $name: $failed($name) (see [file join $runDir $name run.log])"
        }
    }
    # ngspice exits 0 after an error in a control section (a failed altermod,
    # say), so its log is read as well, as signoff does for deck benches.
    foreach name $names {
        set log [file join $runDir $name run.log]
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        foreach line $lines {
            if {[regexp -nocase {^\s*error} $line]} {
                fail "ngspice reported an error on $name: [string trim $line] (see $log)"
            }
        }
    }
}

proc deck_finished {name channel} {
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

proc read_run {name rawName} {
    global runDir
    set raw [file join $runDir $name $rawName]
    if {![file exists $raw]} {
        fail "ngspice wrote no $raw"
    }
    return [pameas::read_raw $raw]
}

proc simulate {name drive rawName {parameters {}}} {
    write_deck $name $drive $parameters
    run_decks [list $name]
    return [read_run $name $rawName]
}

# MODEL BUILD AND RUNS
proc build_model {} {
    global root runDir
    set sources [list $root/model/pa_envelope.sv $root/model/pa_envelope_run.sv]
    if {[catch {exec -ignorestderr iverilog -g2012 -o [file join $runDir model.vvp] {*}$sources} message]} {
        fail "iverilog failed: $message"
    }
}

proc run_model {name samples step {options {}}} {
    global runDir
    set stimulus [file join $runDir $name.stimulus]
    set response [file join $runDir $name.response]
    file delete $response
    pameas::write_samples $stimulus $samples
    if {[catch {exec -ignorestderr vvp -n [file join $runDir model.vvp] +table=[file join $runDir model.table] \
                    +stimulus=$stimulus +response=$response +step=$step {*}$options} message]} {
        fail "the model failed on $name: $message"
    }
    set result [pameas::read_samples $response]
    if {[llength $result] % [llength $samples] != 0} {
        fail "the model gave [llength $result] samples for [llength $samples] on $name"
    }
    return $result
}

# RAMP
# The slow input ramp on the transistors, per cycle, with the boost current's
# cycle mean (uA) beside it.
proc ramp_run {} {
    global smoothCycles levelFloor
    set raw [simulate ramp ramp_drive.spice ramp.raw]
    set ramp [read_ramp $raw]
    set boost [dict get [pameas::trimmed [pameas::cycle_stats [pameas::vector $raw i(v.x1.vboost)] \
                                               [dict get $ramp perCycle]] [dict get $ramp hold]] mean]
    set boost [pameas::running_mean [lmap value $boost {expr {1e6 * $value}}] $smoothCycles]
    dict set ramp boost $boost
    set figures [dict get $ramp figures]
    dict set ramp rows [pameas::envelope_table [dict get $ramp source amplitude] [dict get $ramp output amplitude] \
                            [dict get $figures phase] 0 [expr {[llength [dict get $figures pin]] - 1}] 0.05 $boost]
    dict set ramp boost_p1db_ua [pameas::at_index $boost [dict get $figures position]]
    dict set ramp level_span_ua [expr {max([dict get $ramp boost_p1db_ua], $levelFloor)}]
    return $ramp
}

# BOOST GRID
# The model's tables at three boost levels: none, and 1 and 1.5 times the
# settled boost at input P1dB, or 2 uA (0.7 mV on the gate) where that is less.
# At -40 C the boost at P1dB is near zero and can be slightly negative. Six held
# drives span the top 20 dB of the ramp: the boost acts in the top 12 dB, and a
# lagging boost still acts well below. Every held drive but the lowest lies at
# least 0.5 dB above the ramp's start, so that one with little boost lies on the
# ramp for the check below where the ramp spans under 12.5 dB (ff_cold). At
# each, a current forced into the main gate's bias node takes the boost there to
# the level: the level less the detector's own boost at that drive on the ramp.
# The detector itself is left as it is, because holding its gate would load the
# driver drain through its coupling capacitor.
# The envelope steps give the boost path's time constant and gain. Returns the
# names of the decks written, to run beside the bench's own.
set gridOffsets {-20 -12 -8 -5 -2 0}
set levelFloor 2.0
set gridScales {0.0 1.0 1.5}
set gridCycles 10
set gridFirstHold 150e-9
set gridHold 50e-9

proc grid_decks {ramp} {
    global gridOffsets gridScales ohms
    set amplitudes [lmap row [dict get $ramp rows] {lindex $row 0}]
    set settled [lmap row [dict get $ramp rows] {lindex $row 3}]
    set start [lindex [dict get $ramp figures pin] 0]
    set drives {}
    foreach offset $gridOffsets {
        set dbm [expr {[dict get $ramp end] + $offset}]
        if {$offset != [lindex $gridOffsets 0]} {
            set dbm [expr {max($dbm, $start + 0.5)}]
        }
        lappend drives [expr {sqrt(8.0 * $ohms * 1e-3 * pow(10.0, $dbm / 10.0))}]
    }
    if {[lsort -real -unique $drives] ne $drives} {
        fail "the held drives [lmap a $drives {format %.2f [pameas::dbm_available $a $ohms]}] dBm do not rise"
    }
    set names {}
    set deck 0
    foreach scale $gridScales {
        set level [expr {$scale * [dict get $ramp level_span_ua]}]
        set parameters {}
        set index 1
        foreach drive $drives {
            set force [expr {$level - [pameas::interpolate $drive $amplitudes $settled]}]
            lappend parameters level$index [format %.9e $drive] force$index [format %.6e [expr {1e-6 * $force}]]
            incr index
        }
        write_deck grid$deck grid_drive.spice $parameters
        lappend names grid$deck
        incr deck
    }
    write_deck step {step_drive.spice envelope_step.spice}
    lappend names step
    return $names
}

# Reads a figure that a deck echoed as "name = value" into its log.
proc echoed {name figure} {
    global runDir
    set channel [open [file join $runDir $name run.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$figure = (\\S+)\\s*\$" $text -> value] || ![pameas::finite $value]} {
        fail "the $name run printed no $figure"
    }
    return $value
}

# MODEL TABLE
# From the ramp and the grid and step runs. Writes the table and returns it.
proc boost_model {ramp} {
    global runDir corner frequency gridScales gridOffsets gridCycles gridFirstHold gridHold
    set ends {}
    for {set index 0} {$index < [llength $gridOffsets]} {incr index} {
        lappend ends [expr {int(floor(($gridFirstHold + $index * $gridHold) * $frequency)) - 1}]
    }
    set grid {}
    set index 0
    foreach scale $gridScales {
        set raw [read_run grid$index grid.raw]
        set times [pameas::vector $raw time]
        set source [pameas::cycles $times [pameas::vector $raw v(source)] $frequency]
        set output [pameas::cycles $times [pameas::vector $raw v(rfout)] $frequency]
        set perCycle [pameas::samples_per_cycle [pameas::time_step $times] $frequency]
        set detector [dict get [pameas::cycle_stats [pameas::vector $raw i(v.x1.vboost)] $perCycle] mean]
        set readings [pameas::hold_readings $source $output $detector $ends $gridCycles]
        set level [expr {$scale * [dict get $ramp level_span_ua]}]
        set amplitudes [lmap row [dict get $ramp rows] {lindex $row 0}]
        set settled [lmap row [dict get $ramp rows] {lindex $row 3}]
        set readings [lmap reading $readings {
            set force [expr {$level - [pameas::interpolate [dict get $reading amplitude] $amplitudes $settled]}]
            dict set reading boost [expr {$force + 1e6 * [dict get $reading mean]}]
        }]
        lappend grid [dict create boost $level readings $readings]
        incr index
    }

    # Each hold's boost misses its level by what the detector gives there
    # against the ramp, and the reading is moved to the level along the slope
    # between the levels at that drive.
    set grid [pameas::level_readings $grid]
    set miss 0.0
    foreach level $grid {
        foreach reading [dict get $level readings] {
            set miss [expr {max($miss, abs([dict get $reading measured_boost] - [dict get $level boost]))}]
        }
    }

    # NO-BOOST LEVEL AGAINST THE RAMP
    # Where the settled boost is under a tenth of its value at P1dB, or under
    # 2 uA (0.7 mV on the gate) where the boost is small at P1dB (5 uA at
    # ff_cold), the level without boost must give the ramp's gain and phase.
    # At ff_cold the lowest held drive lies below the ramp's start, where the
    # ramp has no reading.
    set amplitudes [lmap row [dict get $ramp rows] {lindex $row 0}]
    set gains [lmap row [dict get $ramp rows] {expr {20.0 * log10([lindex $row 1] / [lindex $row 0])}}]
    set phases [lmap row [dict get $ramp rows] {lindex $row 2}]
    set settled [lmap row [dict get $ramp rows] {lindex $row 3}]
    set checkDb {}
    set checkDeg {}
    foreach reading [dict get [lindex $grid 0] readings] {
        set a [dict get $reading amplitude]
        if {$a >= [lindex $amplitudes 0] && [pameas::interpolate $a $amplitudes $settled] < max(2.0, 0.1 * [dict get $ramp boost_p1db_ua])} {
            lappend checkDb [expr {abs([dict get $reading gain_db] - [pameas::interpolate $a $amplitudes $gains])}]
            lappend checkDeg [expr {abs([pameas::wrap_degrees [expr {[dict get $reading phase_deg] - [pameas::interpolate $a $amplitudes $phases]}]])}]
        }
    }
    if {[llength $checkDb] == 0} {
        fail "no held drive of the grid lies where the settled boost is small against its value at P1dB"
    }

    # The state's time constant is the path's from the detector's drain, which
    # holds the detector and its cascode as well as the mirror and the gate.
    set tau [echoed step detector_tau_ns]
    set gain [echoed step boost_gain]
    if {$tau <= 0 || $gain <= 0} {
        fail "the envelope step gave a time constant of $tau ns and a gain of $gain"
    }
    if {[catch {pameas::boost_table [dict get $ramp rows] $grid $tau $gain} table]} {
        fail "the boost table: $table"
    }
    pameas::write_table [file join $runDir model.table] $table [join [list \
        "AM-AM and AM-PM of the PA at corner $corner and [format %.1f [expr {$frequency / 1e6}]] MHz, from the slow input ramp" \
        "with the change that each forced boost makes at six held drives" \
        "input amplitude (V, open-circuit source behind 50 ohm), settled detector current (uA)," \
        "then load amplitude (V) and phase (deg) at each boost level"] \n]
    return [dict create table $table grid $grid miss_ua $miss check_db [tcl::mathfunc::max {*}$checkDb] \
                check_deg [tcl::mathfunc::max {*}$checkDeg] check_count [llength $checkDb]]
}

# TWO TONES ON THE MODEL
# Two tones spacing apart, of source amplitude a each: {tone amplitude at the
# load, imd3 in dBc, the worse side}. One period of half the spacing leads in, so
# the boost state is periodic over the period read.
proc model_two_tone {amplitude spacing} {
    global toneSamples
    set step [expr {2.0 / ($spacing * $toneSamples)}]
    set response [run_model two_tone [pameas::two_tone_drive $amplitude $toneSamples] $step +lead=$toneSamples]
    return [pameas::imd3_tones $response $toneSamples]
}

# Each tone is set to target (dBm delivered) by a bracketed secant search on the
# drive in dB (regula falsi, Illinois form), since the tone power is smooth in
# it. The envelope's peak is twice a tone, so the drive stays within half the
# table's last row, less a part in a million for the rounding of the files.
# Returns {source amplitude of a tone, tone amplitude at the load, imd3 in dBc,
# side}.
set searchSteps 30
set searchToleranceDb 1e-5

proc model_tone_drive {table target spacing} {
    global ohms searchSteps searchToleranceDb
    set highDb [expr {20.0 * log10(0.5 * (1.0 - 1e-6) * [lindex [dict get $table rows] end 0])}]
    set lowDb [expr {$highDb - 40.0}]
    set result [model_two_tone [expr {pow(10.0, $highDb / 20.0)}] $spacing]
    set highMiss [expr {[pameas::dbm_delivered [lindex $result 0] $ohms] - $target}]
    if {$highMiss < 0} {
        fail "the table ends before each tone reaches [format %.2f $target] dBm"
    }
    set lowMiss [expr {[pameas::dbm_delivered [lindex [model_two_tone [expr {pow(10.0, $lowDb / 20.0)}] $spacing] 0] $ohms] - $target}]
    if {$lowMiss > 0} {
        fail "each tone is above [format %.2f $target] dBm even 40 dB under the table's end"
    }
    set side 0
    for {set step 0} {$step < $searchSteps} {incr step} {
        set db [expr {$highDb - $highMiss * ($highDb - $lowDb) / ($highMiss - $lowMiss)}]
        set result [model_two_tone [expr {pow(10.0, $db / 20.0)}] $spacing]
        set miss [expr {[pameas::dbm_delivered [lindex $result 0] $ohms] - $target}]
        if {abs($miss) < $searchToleranceDb} {
            return [list [expr {pow(10.0, $db / 20.0)}] {*}$result]
        }
        if {$miss > 0} {
            set highDb $db
            set highMiss $miss
            if {$side > 0} {
                set lowMiss [expr {0.5 * $lowMiss}]
            }
            set side 1
        } else {
            set lowDb $db
            set lowMiss $miss
            if {$side < 0} {
                set highMiss [expr {0.5 * $highMiss}]
            }
            set side -1
        }
    }
    fail "the tone drive for [format %.4f $target] dBm did not settle in $searchSteps steps"
}

# TWO TONES ON THE TRANSISTORS
# Each run fits its last two beat periods after 200 ns of settling. Fits over
# each period alone show whether the bias has settled.
set fitFrom 0.2e-6
set misfitLimit 0.03           ;# residual rms against the waveform's
set toneSettleDb 0.02
set imd3SettleDb 0.25

proc tone_deck {name amplitude spacing} {
    global fitFrom
    write_deck $name twotone_drive.spice [list tone_amplitude [format %.9e $amplitude] spacing $spacing \
                                              stop [format %.6e [expr {$fitFrom + 2.0 / $spacing}]]]
}

proc transistor_tones {name amplitude spacing} {
    global frequency fitFrom misfitLimit toneSettleDb imd3SettleDb ohms
    set lowerTone [expr {$frequency - 0.5 * $spacing}]
    set upperTone [expr {$frequency + 0.5 * $spacing}]
    set halfway [expr {$fitFrom + 1.0 / $spacing}]
    set fitTo [expr {$fitFrom + 2.0 / $spacing}]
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

    # Products to the ninth order in the first eight harmonic zones, which the
    # 50 ps grid holds. With four zones a deeper class-AB point leaves almost 4 %
    # of the waveform in the fifth and sixth.
    set whole [pameas::two_tone_fit $times $output $lowerTone $upperTone $fitFrom $fitTo 9 8]
    set early [pameas::two_tone_fit $times $output $lowerTone $upperTone $fitFrom $halfway 9 8]
    set late [pameas::two_tone_fit $times $output $lowerTone $upperTone $halfway $fitTo 9 8]
    foreach fit [list $whole $early $late] {
        if {[dict get $fit misfit] > $misfitLimit} {
            error "the fit leaves [format %.1f [expr {100.0 * [dict get $fit misfit]}]] % of the waveform unexplained"
        }
    }
    set toneSettle [expr {20.0 * log10([dict get $late tone] / [dict get $early tone])}]
    set imd3Settle [expr {[dict get $late dbc] - [dict get $early dbc]}]
    if {abs($toneSettle) > $toneSettleDb || abs($imd3Settle) > $imd3SettleDb} {
        error [format "not settled, the tones move %.3f dB and IMD3 %.2f dB from the first beat period to the second" \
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
