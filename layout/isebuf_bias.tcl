# -----------------------------------------------------------------------------
# isebuf_bias.tcl    cascoded bias mirror and pbias diode
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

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

load isebuf_bias

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Rb runs along the bottom. Above it are the Mb and Mcb rows, each a matched
# pair between dummies, with the Mb3 diode in its own well beside them.
# Mb3 keeps its single 20 um finger, because the model's narrow width shift
# moves a split finger's current by more than 10 %.

set centre      33.0
set gap         0.62
set mirrorspan  [expr {4 * [span $nmos 1 2] + 3 * $gap}]
set cascodespan [expr {4 * [span $nmos 1 1] + 3 * $gap}]
set xleft       [expr {$centre - $mirrorspan / 2.0}]
set xright      [expr {$centre + $mirrorspan / 2.0}]
set xdiode      [expr {$xright + 4.0}]

set ytie   0.0
set yres   1.2
track vss_d   3.0
track n2_d    [expr {3.0 + $pitch}]
track n1_d    [expr {3.0 + 2 * $pitch}]
track pbias_d [expr {3.0 + 3 * $pitch}]
track vdd     [expr {3.0 + 4 * $pitch}]
set ymb    [expr {$level(vdd) + 0.75}]
track nbias   [expr {$ymb + [crest $nmos 5] + 0.8}]
track vss_c   [expr {$level(nbias) + $pitch}]
track n2_c    [expr {$level(nbias) + 2 * $pitch}]
track n1_c    [expr {$level(nbias) + 3 * $pitch}]
track pbias_c [expr {$level(nbias) + 4 * $pitch}]
set ymcb   [expr {$level(pbias_c) + 0.3}]
set ytie2  [expr {$ymcb + [crest $nmos 5] + 0.6}]
track ibias   [expr {$ytie2 + 0.9}]
track pbias_b [expr {max($level(ibias) + $pitch, $ymb + [crest $pmos 20] + 0.8)}]
set ywell  [expr {$level(pbias_b) + 0.9}]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

row $nmos $xleft $ymb 5 2 $gap {{Db1 1} {Mb1 1} {Mb2 1} {Db2 1}}

set xmcb [expr {$centre - $cascodespan / 2.0}]
row $nmos $xmcb $ymcb 5 1 $gap {{Dcb1 1} {Mcb1 1} {Mcb2 1} {Dcb2 1}}

set xend [row $pmos $xdiode $ymb 20 2 0 {{Mb3 1}}]

# Rb is turned so that R2 is on the left
box values 1.0 $yres 1.0 $yres
magic::gencell sg13g2::rppd Rb w 1 l 76 guard 0 bar 0
select cell Rb
rotate 90
select clear

# -----------------------------------------------------------------------------
# Wells and ties
# -----------------------------------------------------------------------------

# The well is tied above and below Mb3, because its 20 um finger would leave
# the foot beyond 20 um of one tie (LU.a).
set ybase  [expr {$level(vdd) - 0.15}]
box values [expr {$xdiode - 1.5}] [expr {$ybase - 0.55}] \
           [expr {$xend + 1.5}] [expr {$ywell + 0.8}]
paint nwell
welltap [expr {$xdiode - 1.0}] $ywell [expr {$xend + 1.0}] [expr {$ywell + 0.3}]
welltap [expr {$xdiode - 1.0}] $ybase [expr {$xend + 1.0}] [expr {$ybase + 0.3}]

subtap 0.5 $ytie 78.5 [expr {$ytie + 0.3}]
subtap [expr {$xleft - 2.5}] $ytie2 [expr {$xright + 1.5}] [expr {$ytie2 + 0.3}]

# -----------------------------------------------------------------------------
# Mirror rows
# -----------------------------------------------------------------------------

foreach {name drain} {Mb1 n1_d  Mb2 n2_d} {
    rise $name 0 nbias
    drop $name 0 $drain
    drop $name 1 vss_d
}

foreach {name drain source} {Mcb1 nbias n1_c  Mcb2 pbias_c n2_c} {
    rise $name 0 ibias
    drop $name 0 $drain
    drop $name 1 $source
}

foreach {name net} {Db1 vss_d  Db2 vss_d  Dcb1 vss_c  Dcb2 vss_c} {
    short $name
    drop $name 0 $net
}

# -----------------------------------------------------------------------------
# pMOS diode
# -----------------------------------------------------------------------------

rise Mb3 0 pbias_b
drop Mb3 0 pbias_d
drop Mb3 1 vdd

# -----------------------------------------------------------------------------
# Rb heads and columns
# -----------------------------------------------------------------------------

lassign [spot Rb/R2] rx ry
link nbias $rx $ry
lassign [spot Rb/R1] rx ry
link ibias $rx $ry

set xvss   [expr {$xleft - 2.0}]
set xvdd   [expr {$xdiode - 0.5}]
set xpbias [expr {$xend + 1.0}]
column $xvss                   {vss_d vss_c}
column [expr {$xleft - 1.0}]   {n1_d n1_c}
column [expr {$xright + 1.0}]  {n2_d n2_c}
column $xpbias                 {pbias_d pbias_c pbias_b}
column $xvdd                   {vdd}

hit pbias_b [expr {$xpbias + 1.5}]

flush

# Ties up to Metal4
lift $xvss $ytie  [expr {$ytie + 0.3}]
lift $xvss $ytie2 [expr {$ytie2 + 0.3}]
wire metal4 [expr {$xvss - 0.15}] $ytie [expr {$xvss + 0.15}] [expr {$ytie2 + 0.3}]
lift $xvdd $ywell [expr {$ywell + 0.3}]
lift $xvdd $ybase [expr {$ybase + 0.3}]
wire metal4 [expr {$xvdd - 0.15}] $ybase [expr {$xvdd + 0.15}] [expr {$ywell + 0.3}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

lassign [spot Rb/R2] x
set x [expr {$x + 1.0}]
pin nbias metal3 [expr {$x - 0.25}] [expr {$level(nbias) - 0.15}] \
                 [expr {$x + 0.25}] [expr {$level(nbias) + 0.15}]
lassign [spot Rb/R1] x
set x [expr {$x - 1.0}]
pin ibias metal3 [expr {$x - 0.25}] [expr {$level(ibias) - 0.15}] \
                 [expr {$x + 0.25}] [expr {$level(ibias) + 0.15}]
set x [expr {$xpbias + 1.5}]
pin pbias metal3 [expr {$x - 0.25}] [expr {$level(pbias_b) - 0.15}] \
                 [expr {$x + 0.25}] [expr {$level(pbias_b) + 0.15}]
pin vdd metal1 [expr {$xend - 1.0}] $ywell $xend [expr {$ywell + 0.3}]
pin vss metal1 77.0 $ytie 78.0 [expr {$ytie + 0.3}]

finish isebuf_bias
