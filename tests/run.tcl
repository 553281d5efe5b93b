package require tcltest 2.5
set testsDir [file dirname [file normalize [info script]]]
set casesDir [file join $testsDir cases]
lappend auto_path [file join [file dirname $testsDir] tcl]

set workDir [file join [file dirname $testsDir] build tests]
file delete -force $workDir
file mkdir $workDir

tcltest::configure -verbose e

# FAILURES BY NAME
# A failing case stays in. One listed in misses is printed as a listed miss and
# does not fail the run.
set failedNames {}
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedNames $name
    }
}

# SHARED CHECKS
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "[format %.6g $value] is not within $tolerance of [format %.6g $expected]"
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return ok
}

set misses {}
set missesFile [file join $testsDir misses]
if {[file exists $missesFile]} {
    set channel [open $missesFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

foreach file [lsort [glob -directory $testsDir *.test]] {
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        lappend failedNames "[file tail $file] (script error)"
        incr ::tcltest::numTests(Failed)
    }
}

set unlisted {}
foreach name $failedNames {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
exit [expr {[llength $unlisted] > 0}]
