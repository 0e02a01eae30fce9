# -----------------------------------------------------------------------------
# common.tcl    wire, via stack and port procs for drawn cells
# -----------------------------------------------------------------------------
# Coordinates are in microns. Metal levels are numbered 1 to 7 (6 is
# TopMetal1, 7 is TopMetal2).

proc wire {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Wire centred on a line, ends grown by half its width
proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    wire $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    wire $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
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

# Via stack centred on (x, y)
proc via {bottom top x y {wx 0.4} {wy 0.4}} {
    stack $bottom $top [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] \
                       [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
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
