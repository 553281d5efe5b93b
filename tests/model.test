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
    list $status [regexp {garbled table .*line 4} $output]
} -result {1 1}

test model-testbench-no-table {a missing table file stops the model} -body {
    lassign [vvp [file join $modelWork tb.vvp] +table=[file join $modelWork nothing.table]] status output
    list $status [regexp {cannot open table} $output]
} -result {1 1}

# RUNNER
# The bench drives the model through files, as here.
proc run_model {table samples} {
    global modelWork
    set stimulus [file join $modelWork case.stimulus]
    set response [file join $modelWork case.response]
    file delete $response
    pameas::write_samples $stimulus $samples
    lassign [vvp [file join $modelWork run.vvp] +table=$table +stimulus=$stimulus +response=$response] status output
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
    fails {run_model [file join $tableDir known.table] {{0.5 0.0} {0.9 0.0}}} {*sample 1 drives the model beyond its table*}
} -result ok

test model-runner-written-table {a table written by the package is read by the model} -body {
    set table [file join $modelWork written.table]
    pameas::write_table $table {{0.1 1.0 -20.0} {0.2 1.8 -10.0} {0.4 3.0 10.0}} "two comment lines\nof the known table"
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
    pameas::write_table $table $rows
    set a 0.4
    set response [run_model $table [pameas::two_tone_drive $a 256]]
    lassign [pameas::imd3_tones $response 256] tone dbc
    set expected [expr {20.0 * log10(abs($cubic) * $a * $a / ($gain + 3.0 * $cubic * $a * $a))}]
    list [near $tone [expr {$gain * $a + 3.0 * $cubic * $a * $a * $a}] 1e-4] [near $dbc $expected 0.02]
} -result {ok ok}
