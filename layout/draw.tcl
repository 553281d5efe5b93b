# DRAWING HELPERS
# Sourced by a cell's script after it has created and loaded its top cell.
set drawnCell [cellname list self]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc device {type x y orient args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $::drawnCell
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
