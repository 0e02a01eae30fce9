# -----------------------------------------------------------------------------
# common.tcl    wire, via stack and port procs for leaf cells
# -----------------------------------------------------------------------------
# Coordinates are in microns. Metal levels are numbered 1 to 7 (6 is
# TopMetal1, 7 is TopMetal2).

proc wire {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via stack
# TopMetal1 must pass a TopVia1 area by 0.32 um (TV1.d), so it is painted
# wider than the stack.
proc stack {bottom top x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    for {set level $bottom} {$level < $top} {incr level} {
        paint via$level
    }
    if {$top == 6} {
        box grow c 0.32
        paint metal6
    }
}

# Port patch
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    select area label
    port make
    select clear
}

# Terminal centre of a placed device
proc terminal {name} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Write and leave
# The empty start-up cell is dropped, because writeall has no name for it.
proc finish {cell} {
    catch {cellname delete (UNNAMED)}
    select top cell
    writeall force
    gds write $cell.gds
    quit -noprompt
}
