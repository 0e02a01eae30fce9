# -----------------------------------------------------------------------------
# rows.tcl    device rows, tracks and ties for row-built cells
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Row and channel procs
# -----------------------------------------------------------------------------
# Every device has its gate contacts on top only. Gates rise on Metal2 to the
# Metal3 tracks above their row, and sources and drains drop on Metal2 to the
# tracks below it. Metal4 columns join tracks of one net.

set pitch 0.7
set vias  {}
set nmos  sg13_lv_nmos
set pmos  sg13_lv_pmos

# Unit width as generated, a pMOS one with its well margin
proc span {type nf l} {
    set width [expr {$nf * ($l + 0.38) + 0.3}]
    if {$type eq "sg13_lv_pmos"} {set width [expr {$width + 0.62}]}
    return $width
}

# Height of the gate pad centre above a unit's origin
proc crest {type w} {
    return [expr {$w + ($type eq "sg13_lv_pmos" ? 0.53 : 0.40)}]
}

# Terminal centre on the 5 nm grid
# A label box is 5 nm wide, so the centre that terminal returns lies off the
# grid, and a Via2 built on it shrinks below its minimum size and vanishes.
proc spot {name} {
    lassign [terminal $name] x y
    return [list [expr {floor($x * 200 + 0.01) / 200.0}] \
                 [expr {floor($y * 200 + 0.01) / 200.0}]]
}

# Place one device, return its right edge
proc place {type name x y w l nf} {
    global device
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 botc 0
    set first  [expr {$nf == 1 ? "" : 0}]
    set second [expr {$nf == 1 ? "" : 1}]
    lassign [spot $name/D$first]  xd yc
    lassign [spot $name/S$second] xs
    lassign [spot $name/G$first]  xg yg
    set step [expr {$xs - $xd}]
    set strips {}
    set gates  {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$xd + $k * $step}]
        if {$k < $nf} {lappend gates [expr {$xg + $k * $step}]}
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set device($name) [dict create strips $strips gates $gates \
        bottom [expr {$yc - $w / 2.0 + 0.03}] pad $yg]
    return $x2
}

# Place a row of {name nf} units with one gap between them
proc row {type x y w l gap units} {
    foreach unit $units {
        lassign $unit name nf
        set x [expr {[place $type $name $x $y $w $l $nf] + $gap}]
    }
    return [expr {$x - $gap}]
}

proc track {net y} {
    global level reach landed
    set level($net)  $y
    set reach($net)  {}
    set landed($net) {}
}

# Tracks one pitch apart, the first at y
proc tracks {y nets} {
    global pitch
    set k 0
    foreach net $nets {
        track $net [expr {$y + $k * $pitch}]
        incr k
    }
}

proc hit {net x} {
    global reach
    lappend reach($net) $x
}

proc via2 {x y} {
    global vias
    lappend vias [list via2 [expr {$x - 0.1}] [expr {$y - 0.1}] \
                            [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

# Metal2 from y1 to a track, ending 0.1 um past its Via2 (V2.c1)
# A link that meets the track within 0.42 um of another one's Via2 jogs over
# to it instead, because two vias there would break V2.b.
proc link {net x y1} {
    global level landed
    set y2 $level($net)
    set end [expr {$y2 > $y1 ? $y2 + 0.2 : $y2 - 0.2}]
    wire metal2 [expr {$x - 0.1}] [expr {min($y1, $end)}] \
                [expr {$x + 0.1}] [expr {max($y1, $end)}]
    foreach other $landed($net) {
        if {abs($other - $x) < 0.42} {
            wire metal2 [expr {min($x, $other) - 0.1}] [expr {$y2 - 0.2}] \
                        [expr {max($x, $other) + 0.1}] [expr {$y2 + 0.2}]
            return
        }
    }
    via2 $x $y2
    hit $net $x
    lappend landed($net) $x
}

# Source or drain strip k down to a track
proc drop {name k net} {
    global device
    set x [lindex [dict get $device($name) strips] $k]
    link $net $x [expr {[dict get $device($name) bottom] + 0.1}]
}

# Gate k up to a track
proc rise {name k net} {
    global device
    set x [lindex [dict get $device($name) gates] $k]
    link $net $x [dict get $device($name) pad]
}

# Dummy with gate, source and drain joined on Metal1
# The gate pad gets Metal2 to pass M2.d, which a short gate's pad alone fails.
proc short {name} {
    global device
    set strips [dict get $device($name) strips]
    set pad    [dict get $device($name) pad]
    wire metal1 [expr {[lindex $strips 0] - 0.15}] [expr {$pad - 0.8}] \
                [expr {[lindex $strips end] + 0.15}] [expr {$pad + 0.105}]
    foreach x [dict get $device($name) gates] {
        wire metal2 [expr {$x - 0.14}] [expr {$pad - 0.145}] \
                    [expr {$x + 0.14}] [expr {$pad + 0.455}]
    }
}

# Metal4 column over the tracks of one net
proc column {x nets} {
    global level vias
    set ys {}
    foreach net $nets {
        set y $level($net)
        lappend ys $y
        hit $net $x
        lappend vias [list via3 [expr {$x - 0.15}] [expr {$y - 0.15}] \
                                [expr {$x + 0.15}] [expr {$y + 0.15}]]
    }
    set ys [lsort -real $ys]
    wire metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] \
                [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Tracks first, then every via over them
# Vias go in last, so that no later metal paint lands on a contact.
proc flush {} {
    global level reach vias
    foreach net [array names level] {
        set y  $level($net)
        set xs [lsort -real $reach($net)]
        if {$xs eq ""} continue
        wire metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
                    [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
    foreach via $vias {
        lassign $via layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        paint $layer
    }
}

proc welltap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint nsc
    box grow c 0.07
    paint nsd
    wire metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc subtap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# Tie strip up to Metal4, with Metal2 and Metal3 patches for M2.d and M3.d
proc lift {x y1 y2} {
    wire metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    wire metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    stack 1 4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# rppd turned a quarter, R2 on the left
proc turned_resistor {name x y length} {
    box values $x $y $x $y
    magic::gencell sg13g2::rppd $name w 1 l $length guard 0 bar 0
    select cell $name
    rotate 90
    select clear
}

# n-well over a pMOS row with a tie strip above and below
# A 20 um finger would leave the foot of the row beyond 20 um of a single
# tie (LU.a), so the well is tied at both ends of the fingers.
proc tied_well {x1 x2 ybase ywell well_margin tie_margin} {
    box values [expr {$x1 - $well_margin}] [expr {$ybase - 0.55}] \
               [expr {$x2 + $well_margin}] [expr {$ywell + 0.8}]
    paint nwell
    welltap [expr {$x1 - $tie_margin}] $ywell [expr {$x2 + $tie_margin}] [expr {$ywell + 0.3}]
    welltap [expr {$x1 - $tie_margin}] $ybase [expr {$x2 + $tie_margin}] [expr {$ybase + 0.3}]
}
