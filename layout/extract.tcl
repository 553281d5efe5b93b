set cell $env(CELL)
set gds $env(GDS)
set out $env(OUT)
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SCHEMATIC)]} {
    set schematic $env(SCHEMATIC)
} else {
    set schematic [file join $root cells $cell.spice]
}
file delete $out

# PORT ORDER FROM THE SCHEMATIC
set text [read [set channel [open $schematic]]]
close $channel
regsub -all {\n\+} $text { } text
set ports {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} break
            lappend ports $word
        }
    }
}
if {$ports eq {}} {
    puts stderr "extract: no .subckt $cell in $schematic"
    exit 1
}

# READ, FLATTEN AND LABEL
# The cell is flattened first. ext2spice keeps the per-finger junction areas of a
# subcell's devices for its first instance only and gives every later instance the
# whole node's area, which merging would then multiply by the finger count.
drc off
gds read $gds
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
flatten $cell
load $cell
select top cell
set index 1
foreach port $ports {
    box values -99999 -99999 -99998 -99998
    set nowhere [box values]
    if {[catch {findlabel $port}] || [box values] eq $nowhere} {
        puts stderr "extract: no label $port in $cell"
        exit 1
    }
    port make $index
    incr index
}

# EXTRACT
# Capacitance only. Parallel fingers and units merge into one device each, so a
# 96-finger transistor simulates as a single instance with m = 96.
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice extresist off
ext2spice -o $out

# MERGE PARALLEL PASSIVES
# ext2spice merges transistors only. Identical resistor and capacitor lines on the same
# nodes are parallel units, written once with m.
set channel [open $out]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set kept {}
foreach line $lines {
    if {[regexp {^(X\S+)\s+(.*)$} $line -> name body] && ![regexp -nocase {\sm=} $line]} {
        if {[info exists units($body)]} {
            incr units($body)
            continue
        }
        set units($body) 1
        lappend kept [list $name $body]
    } else {
        lappend kept [list {} $line]
    }
}
set channel [open $out w]
foreach entry $kept {
    lassign $entry name body
    if {$name eq {}} {
        puts $channel $body
    } elseif {$units($body) > 1} {
        puts $channel "$name $body m=$units($body)"
    } else {
        puts $channel "$name $body"
    }
}
close $channel
quit -noprompt
