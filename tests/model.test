package require pameas

set modelDir [file join [file dirname $testsDir] model]
set tableDir [file join $casesDir model]
set modelWork [file join $workDir model]
file mkdir $modelWork

# BUILD
# Both the testbench and the bench's runner are built from source with Icarus.
exec -ignorestderr iverilog -g2012 -o [file join $modelWork tb.vvp] \
    [file join $modelDir pa_envelope.sv] [file join $modelDir pa_envelope_tb.sv]
exec -ignorestderr iverilog -g2012 -o [file join $modelWork run.vvp] \
    [file join $modelDir pa_envelope.sv] [file join $modelDir pa_envelope_run.sv]

# Runs vvp and returns {status output}, status 0 on success.
proc vvp {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    return [list $status $output]
}

# TESTBENCH ON KNOWN AND BROKEN TABLES
test model-testbench-known {every check of the known table passes} -body {
    lassign [vvp [file join $modelWork tb.vvp] +table=[file join $tableDir known.table]] status output
    list $status [regexp {13 passed, 0 failed} $output]
} -result {0 1}

test model-testbench-truncated {a table short of its declared rows stops the model} -body {
    lassign [vvp [file join $modelWork tb.vvp] +table=[file join $tableDir truncated.table]] status output
    list $status [regexp {truncated table .*: 4 of 6 rows} $output]
} -result {1 1}

test model-testbench-garbled {a row with a missing column stops the model} -body {
    lassign [vvp [file join $modelWork tb.vvp] +table=[file join $tableDir garbled.table]] status output
    list $status [regexp {garbled table .*line 8} $output]
} -result {1 1}

test model-testbench-no-tau {a table without the boost path's time constant stops the model} -body {
    lassign [vvp [file join $modelWork tb.vvp] +table=[file join $tableDir no_tau.table]] status output
    list $status [regexp {garbled table .*a row before rows, levels, boost, tau_ns and gain} $output]
} -result {1 1}

test model-testbench-no-table {a missing table file stops the model} -body {
    lassign [vvp [file join $modelWork tb.vvp] +table=[file join $modelWork nothing.table]] status output
    list $status [regexp {cannot open table} $output]
} -result {1 1}

# RUNNER
# The bench drives the model through files, as here.
proc run_model {table samples {step 1e-9} args} {
    global modelWork
    set stimulus [file join $modelWork case.stimulus]
    set response [file join $modelWork case.response]
    file delete $response
    pameas::write_samples $stimulus $samples
    lassign [vvp [file join $modelWork run.vvp] +table=$table +stimulus=$stimulus +response=$response +step=$step {*}$args] status output
    if {$status} {
        error $output
    }
    return [pameas::read_samples $response]
}

test model-runner-between-rows {0.6 V at -90 deg on the known table gives 3.5 V at -70 deg} -body {
    set pi [expr {acos(-1.0)}]
    lassign [lindex [run_model [file join $tableDir known.table] {{0.0 -0.6}}] 0] i q
    list [near [expr {hypot($i, $q)}] 3.5 1e-12] [near [expr {atan2($q, $i) * 180.0 / $pi}] -70.0 1e-9]
} -result {ok ok}

test model-runner-beyond {a drive beyond the table's last row stops the run} -body {
    fails {run_model [file join $tableDir known.table] {{0.5 0.0} {0.9 0.0}}} {*sample 1 at scale 1 drives the model beyond its table*}
} -result ok

test model-runner-written-table {a table written by the package is read by the model} -body {
    set table [file join $modelWork written.table]
    pameas::write_table $table [pameas::memoryless_table {{0.1 1.0 -20.0} {0.2 1.8 -10.0} {0.4 3.0 10.0}}] \
        "two comment lines\nof the known table"
    lassign [lindex [run_model $table {{0.3 0.0}}] 0] i q
    list [near $i 2.4 1e-9] [near $q 0.0 1e-9]
} -result {ok ok}

# IMD3 THROUGH THE MODEL
# A table of g*r + c*r^3 on fine rows. Tones of a give products of c*a^3 against
# tones of g*a + 3*c*a^3, so IMD3 is 20*log10(c*a^2 / (g + 3*c*a^2)).
test model-imd3-cubic {two tones through the model read the cubic's IMD3} -body {
    set gain 10.0
    set cubic -2.0
    set rows {}
    for {set index 1} {$index <= 2000} {incr index} {
        set r [expr {$index * 0.5e-3}]
        lappend rows [list $r [expr {$gain * $r + $cubic * $r * $r * $r}] 5.0]
    }
    set table [file join $modelWork cubic.table]
    pameas::write_table $table [pameas::memoryless_table $rows]
    set a 0.4
    set response [run_model $table [pameas::two_tone_drive $a 256] 1e-9]
    lassign [pameas::imd3_tones $response 256] tone dbc
    set expected [expr {20.0 * log10(abs($cubic) * $a * $a / ($gain + 3.0 * $cubic * $a * $a))}]
    list [near $tone [expr {$gain * $a + 3.0 * $cubic * $a * $a * $a}] 1e-4] [near $dbc $expected 0.02]
} -result {ok ok}

# BOOST STATE
# tests/cases/model/state.table: the settled boost is 2 * e, from 0 uA at 0.1 V
# to 10 uA at 1 V, and 10 uA doubles the gain and adds 10 deg. At 0.55 V the
# settled boost is 5 uA, so the output is 8.25 V at 5 deg.
proc polar {sample} {
    lassign $sample i q boost
    return [list [expr {hypot($i, $q)}] [expr {atan2($q, $i) * 180.0 / acos(-1.0)}] $boost]
}

test model-state-constant {a constant drive shows no memory from its first sample on} -body {
    set response [run_model [file join $tableDir state.table] [pameas::constant_drive 0.55 200] 0.1e-9]
    set worst 0.0
    foreach sample $response {
        lassign [polar $sample] y p b
        set worst [expr {max($worst, abs($y - 8.25), abs($p - 5.0), abs($b - 5.0))}]
    }
    near $worst 0.0 1e-9
} -result ok

test model-state-step {a step in drive shows the state's 10 ns time constant} -body {
    set samples [concat [pameas::constant_drive 0.1 100] [pameas::constant_drive 1.0 1000]]
    set response [run_model [file join $tableDir state.table] $samples 0.1e-9]
    # The state sees the step as a ramp over one sample, so it starts half a
    # sample early.
    set crossing {}
    for {set index 100} {$index < 1100} {incr index} {
        lassign [polar [lindex $response $index]] y p b
        if {$b >= 10.0 * (1.0 - exp(-1.0))} {
            set before [lindex [polar [lindex $response [expr {$index - 1}]]] 2]
            set crossing [expr {0.1 * ($index - 1 + (10.0 * (1.0 - exp(-1.0)) - $before) / ($b - $before)) - 9.95}]
            break
        }
    }
    lassign [polar [lindex $response end]] y p b
    list [near $crossing 10.0 0.01] [near $y 20.0 1e-3] [near $p 10.0 1e-3]
} -result {ok ok ok}

test model-state-coarse-step {a step five times the time constant still settles, without overshoot} -body {
    set samples [concat [pameas::constant_drive 0.1 4] [pameas::constant_drive 1.0 8]]
    set response [run_model [file join $tableDir state.table] $samples 50e-9]
    set boosts [lmap sample $response {lindex $sample 2}]
    set rising 1
    for {set index 1} {$index < [llength $boosts]} {incr index} {
        if {[lindex $boosts $index] < [lindex $boosts [expr {$index - 1}]] - 1e-12 || [lindex $boosts $index] > 10.0 + 1e-9} {
            set rising 0
        }
    }
    list $rising [near [lindex $boosts end] 10.0 1e-6]
} -result {1 ok}

test model-state-zero-tau {with no time constant the state follows the drive at once} -body {
    set table [file join $modelWork instant.table]
    set channel [open [file join $tableDir state.table]]
    set text [string map {"tau_ns 10" "tau_ns 0"} [read $channel]]
    close $channel
    set channel [open $table w]
    puts -nonewline $channel $text
    close $channel
    set samples [concat [pameas::constant_drive 0.1 10] [pameas::constant_drive 1.0 1]]
    lassign [polar [lindex [run_model $table $samples 0.1e-9] end]] y p b
    list [near $b 10.0 1e-9] [near $y 20.0 1e-9]
} -result {ok ok}

test model-state-periodic-lead {a record led in by its own end repeats itself pass after pass} -body {
    set samples {}
    for {set index 0} {$index < 64} {incr index} {
        lappend samples [list [expr {0.5 + 0.4 * cos(2.0 * acos(-1.0) * $index / 64)}] 0.0]
    }
    set scales [file join $modelWork scales]
    set channel [open $scales w]
    puts $channel "1.0\n1.0"
    close $channel
    set response [run_model [file join $tableDir state.table] $samples 5e-9 +lead=64 +scales=$scales]
    set worst 0.0
    for {set index 0} {$index < 64} {incr index} {
        lassign [lindex $response $index] i0 q0 b0
        lassign [lindex $response [expr {$index + 64}]] i1 q1 b1
        set worst [expr {max($worst, abs($i1 - $i0), abs($q1 - $q0), abs($b1 - $b0))}]
    }
    list [llength $response] [near $worst 0.0 1e-6]
} -result {128 ok}

test model-runner-no-step {the runner refuses a record without its sample spacing} -body {
    pameas::write_samples [file join $modelWork case.stimulus] {{0.5 0.0}}
    lassign [vvp [file join $modelWork run.vvp] +table=[file join $tableDir state.table] \
                 +stimulus=[file join $modelWork case.stimulus] +response=[file join $modelWork case.response]] status output
    list $status [regexp {give the sample spacing} $output]
} -result {1 1}
