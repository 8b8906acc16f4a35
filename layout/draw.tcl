# Drawing helpers shared by the layout scripts.

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# A kit via centred on (x, y), with its own metal enclosures.
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# The kit's generators draw at the origin of the edit cell, so every device size gets a cell of
# its own, placed with its origin at (x, y). A draw script may place cells of its own.
proc place {cell x y draw {orientation ""}} {
    if {[cellname list exists $cell] eq 0} {
        set parent [cellname list window]
        load $cell -silent
        uplevel 1 $draw
        load $parent -silent
    }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell {*}$orientation child 0 0
}

proc label_on {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}
