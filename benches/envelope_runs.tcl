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
set bisectionSteps 40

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
    puts $deck ".include $root/benches/$drive"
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
# Runs the slow input ramp on the transistors and writes the model's table.
# Returns the table's rows, the ramp's figures and the drive at which it ended.
proc ramp_table {} {
    global runDir corner
    set ramp [read_ramp [simulate ramp ramp_drive.spice ramp.raw]]
    set source [dict get $ramp source]
    set output [dict get $ramp output]
    set figures [dict get $ramp figures]
    set rows [pameas::envelope_table [dict get $source amplitude] [dict get $output amplitude] \
                  [dict get $figures phase] 0 [expr {[llength [dict get $figures pin]] - 1}]]
    pameas::write_table [file join $runDir model.table] $rows \
        "AM-AM and AM-PM of the PA at corner $corner, from the slow input ramp\ninput amplitude (V, open-circuit source behind 50 ohm), load amplitude (V), phase (deg)"
    return [dict create rows $rows figures $figures end [dict get $ramp end]]
}

# TWO TONES ON THE MODEL
# Two tones 4 MHz apart of source amplitude a each: {tone amplitude at the load,
# imd3 in dBc, the worse side}.
proc model_two_tone {amplitude} {
    global toneSamples
    set response [run_model two_tone [pameas::two_tone_drive $amplitude $toneSamples]]
    return [pameas::imd3_tones $response $toneSamples]
}

# Each tone is set to target (dBm delivered) by bisection on its drive. The
# envelope's peak is twice a tone, so the drive stays within half the table's
# last row, less a part in a million for the rounding of the files. Returns
# {source amplitude of a tone, tone amplitude at the load, imd3 in dBc, side}.
proc model_tone_drive {rows target} {
    global ohms bisectionSteps
    set low 0.0
    set high [expr {0.5 * (1.0 - 1e-6) * [lindex $rows end 0]}]
    lassign [model_two_tone $high] tone
    if {[pameas::dbm_delivered $tone $ohms] < $target} {
        fail "the table ends before each tone reaches [format %.2f $target] dBm"
    }
    for {set step 0} {$step < $bisectionSteps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        lassign [model_two_tone $middle] tone
        if {[pameas::dbm_delivered $tone $ohms] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $high {*}[model_two_tone $high]]
}
