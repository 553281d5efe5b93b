namespace eval pameas {}

# READ AN NGSPICE BINARY RAW FILE
# Returns a dict: names (list), points (count), and data, a dict from lower-case
# vector name to its list of values. Only real transient plots are accepted.
proc pameas::read_raw {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set header ""
    set variables {}
    set points -1
    set count -1
    set flags ""
    while {1} {
        if {[gets $channel line] < 0} {
            close $channel
            error "raw file $path ends inside its header"
        }
        set line [string trimright $line "\r"]
        if {$line eq "Binary:"} {
            break
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            continue
        }
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind]} {
            lappend variables [string tolower $name]
        }
    }
    if {$count < 1 || $points < 0 || [llength $variables] != $count} {
        close $channel
        error "raw file $path has a garbled header"
    }
    if {[string match *complex* $flags]} {
        close $channel
        error "raw file $path holds a complex plot, not a transient"
    }
    set payload [read $channel]
    close $channel

    set expected [expr {$points * $count * 8}]
    if {[string length $payload] < $expected} {
        error "raw file $path is truncated: [string length $payload] of $expected bytes"
    }
    if {$points < 2} {
        error "raw file $path holds fewer than two points"
    }
    binary scan $payload q[expr {$points * $count}] values

    # de-interleave the point-major records
    set data [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set vector {}
        for {set row 0} {$row < $points} {incr row} {
            lappend vector [lindex $values [expr {$row * $count + $column}]]
        }
        dict set data [lindex $variables $column] $vector
    }
    return [dict create names $variables points $points data $data]
}

# ONE VECTOR BY NAME
# Accepts v(node) or node, in any case. A missing vector is an error, never zeros.
proc pameas::vector {raw name} {
    set key [string tolower $name]
    set data [dict get $raw data]
    if {[dict exists $data $key]} {
        return [dict get $data $key]
    }
    if {[dict exists $data "v($key)"]} {
        return [dict get $data "v($key)"]
    }
    error "vector $name is missing from the raw file"
}

# UNIFORM TIME STEP
# The per-cycle analysis needs the output on the .option interp grid.
proc pameas::time_step {times} {
    set count [llength $times]
    if {$count < 3} {
        error "time vector has fewer than three points"
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0} {
        error "time vector does not increase"
    }
    # the last point is tstop, which may fall off the grid
    foreach index [list 2 [expr {$count / 2}] [expr {$count - 2}]] {
        set local [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        if {abs($local - $step) > 1e-3 * $step} {
            error "time steps are not uniform (set .option interp)"
        }
    }
    return $step
}
