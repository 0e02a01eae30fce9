# -----------------------------------------------------------------------------
# isebuf_replica.tcl    replica bias loop, Rz and the ngate capacitor
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# -----------------------------------------------------------------------------
# Channel router
# -----------------------------------------------------------------------------
# Every terminal is lifted to a vertical Metal3 stub that ends on its net's
# Metal4 track in the channel between the rows. pMOS lie below the channel
# and nMOS above it, each with its own tie ring and contacts at both gate
# ends. A stub within 0.21 um of another net's stub stops the script, so no
# GDS is written.

set devices {}
set stubs   {}
set reach   [dict create]

proc device {kind name x y w l nf} {
    global devices
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf guard 1
    dict set devices $name [list $kind $x $y $w $l $nf]
}

# Device height inside the tie ring centre line
proc height {w} { return [expr {$w + 1.18}] }

# Metal3 stub with its Via3 on the track
proc stub {net x1 x2 ya yb} {
    global stubs reach tracks
    set ty [dict get $tracks $net]
    set low  [expr {min($ya, $ty - 0.18)}]
    set high [expr {max($yb, $ty + 0.18)}]
    foreach other $stubs {
        lassign $other onet ox1 ox2 olow ohigh
        if {$x1 < $ox2 + 0.21 && $ox1 < $x2 + 0.21
                && $low < $ohigh + 0.21 && $olow < $high + 0.21} {
            if {$onet ne $net} {
                error "stub $net at $x1 meets stub $onet at $ox1"
            }
            # Close stubs of one net are filled across, to avoid a notch
            set y1 [expr {max($low, $olow)}]
            set y2 [expr {min($high, $ohigh)}]
            wire metal3 [expr {min($x1, $ox1)}] [expr {min($y1, $y2)}] \
                        [expr {max($x2, $ox2)}] [expr {max($y1, $y2)}]
        }
    }
    lappend stubs [list $net $x1 $x2 $low $high]
    wire metal3 $x1 $low $x2 $high
    box values $x1 [expr {$ty - 0.18}] $x2 [expr {$ty + 0.18}]
    paint via3
    dict lappend reach $net $x1 $x2
}

# Source or drain k to its track
proc diffusion {name k net} {
    global devices
    lassign [dict get $devices $name] kind x y w l
    set sx [expr {$x + 0.51 + $k * ($l + 0.38)}]
    set sy [expr {$y + 0.59 + $w / 2.0}]
    set h  [expr {min($w / 2.0 - 0.1, 1.0)}]
    box values [expr {$sx - 0.1}] [expr {$sy - $h}] [expr {$sx + 0.1}] [expr {$sy + $h}]
    paint via2
    stub $net [expr {$sx - 0.15}] [expr {$sx + 0.15}] [expr {$sy - $h}] [expr {$sy + $h}]
}

# Gate k to its track, from the pad facing the channel
proc gate {name k net} {
    global devices
    lassign [dict get $devices $name] kind x y w l
    set gx [expr {$x + 0.51 + ($k + 0.5) * ($l + 0.38)}]
    set gy [expr {$kind eq "pmos" ? $y + [height $w] - 0.37 : $y + 0.37}]
    box values [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    paint via2
    stub $net [expr {$gx - 0.15}] [expr {$gx + 0.15}] [expr {$gy - 0.1}] [expr {$gy + 0.1}]
}

# Tie ring to its track, outside the ring corner nearest the channel
proc ring {name net} {
    global devices
    lassign [dict get $devices $name] kind x y w
    if {$kind eq "pmos"} {
        set edge [expr {$y + [height $w]}]
        wire  metal1 [expr {$x - 0.5}]  [expr {$edge - 0.5}]  [expr {$x + 0.08}] [expr {$edge + 0.08}]
        stack 1 3    [expr {$x - 0.45}] [expr {$edge - 0.45}] [expr {$x - 0.05}] [expr {$edge + 0.03}]
        stub $net [expr {$x - 0.45}] [expr {$x - 0.05}] [expr {$edge - 0.45}] [expr {$edge + 0.03}]
    } else {
        wire  metal1 [expr {$x - 0.5}]  [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.5}]
        stack 1 3    [expr {$x - 0.45}] [expr {$y - 0.03}] [expr {$x - 0.05}] [expr {$y + 0.45}]
        stub $net [expr {$x - 0.45}] [expr {$x - 0.05}] [expr {$y - 0.03}] [expr {$y + 0.45}]
    }
}

# Clamp below the channel, tops on the pMOS line
# A 0.4 um gate leaves its pad 0.39 um from each strip, too close for three
# stubs side by side. The gate pad runs right on Metal2 past the ring to its
# own stub, and the source is strapped to the ring on Metal1. The unused
# bottom pad and the short gate stub are grown to pass M2.d and M3.d.
proc clamp {kind name x drain gate supply} {
    global prow
    set y [expr {$prow - [height 1]}]
    device $kind $name $x $y 1 0.4 1
    diffusion $name 0 $drain
    wire metal1 [expr {$x + 1.16}] [expr {$y + 0.9}]   [expr {$x + 1.88}] [expr {$y + 1.3}]
    wire metal2 [expr {$x + 0.77}] [expr {$y + 1.665}] [expr {$x + 2.45}] [expr {$y + 1.955}]
    wire metal2 [expr {$x + 0.77}] [expr {$y - 0.2}]   [expr {$x + 1.03}] [expr {$y + 0.515}]
    box values [expr {$x + 2.15}] [expr {$y + 1.71}] [expr {$x + 2.35}] [expr {$y + 1.91}]
    paint via2
    stub $gate [expr {$x + 2.1}] [expr {$x + 2.4}] [expr {$y + 1.56}] [expr {$y + 1.91}]
    ring $name $supply
}

# Tracks from the leftmost to the rightmost stub, or on to a port
proc tracks_draw {right ports} {
    global tracks reach
    dict for {net ty} $tracks {
        set xs [lsort -real [dict get $reach $net]]
        set x1 [lindex $xs 0]
        set x2 [expr {$net in $ports ? $right : [lindex $xs end]}]
        set half [expr {$net in {vdd vss} ? 0.3 : 0.18}]
        wire metal4 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        if {$net in $ports} {
            pin $net metal4 [expr {$right - 0.5}] [expr {$ty - $half}] $right [expr {$ty + $half}]
        }
    }
}

load isebuf_replica

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Rz runs up the left side, CNG fills the bottom, and the transistor rows sit
# above CNG with the channel between them.

set right    53.5
set prow     69.18
set nrow     81.6
set pitch    0.8
set tracks   [dict create]
set order    {vdd pbias v2 bsense dd ngate dtail pgate {casc ni1} v1 ncas nbias vss}
set ty       70.6
foreach group $order {
    foreach net $group {
        dict set tracks $net $ty
    }
    set ty [expr {$ty + $pitch}]
}

# Clamp gates below the vdd track
dict set tracks on  [expr {[dict get $tracks vdd] - $pitch}]
dict set tracks off [expr {[dict get $tracks vdd] - 2 * $pitch}]

box values 0 2.0 0 2.0
magic::gencell sg13g2::rppd RZ w 1 l 96 guard 0 bar 0

box values 5.0 0 5.0 0
magic::gencell sg13g2::cap_cmim CNG w 45 l 45 wmax 50 lmax 50

# pMOS row, tops on one line
# MDA and MPD sit where their stubs clear those of MDL and MCAS.
device pmos MI2   3.0  [expr {$prow - [height 20]}] 20 2 1
device pmos MDT   8.4  [expr {$prow - [height 2]}]  2  2 1
device pmos MDA   16.8 [expr {$prow - [height 2]}]  2  2 4
device pmos MPD   31.0 [expr {$prow - [height 4]}]  4  8 1

# nMOS row, bottoms on one line
device nmos MCI1  3.0  $nrow 5 1 1
device nmos MI1   7.0  $nrow 5 2 1
device nmos MDL   12.0 $nrow 1 4 4
device nmos MCAS  32.1 $nrow 1 8 1
device nmos MCONV 43.1 $nrow 2 8 1

# -----------------------------------------------------------------------------
# Connections
# -----------------------------------------------------------------------------

# Replica currents
diffusion MI2 0 v2
gate      MI2 0 pbias
diffusion MI2 1 vdd
diffusion MCI1 0 v1
gate      MCI1 0 ncas
diffusion MCI1 1 ni1
diffusion MI1 0 ni1
gate      MI1 0 nbias
diffusion MI1 1 vss

# Difference amplifier
# MDA and MDL fingers 0 and 3 are dummies. They share diffusion with the pair,
# so each is shorted to the drain net beside it, and LVS drops it.
diffusion MDT 0 dtail
gate      MDT 0 pbias
diffusion MDT 1 vdd
foreach {k net} {0 dd 1 dd 2 dtail 3 ngate 4 ngate} {
    diffusion MDA $k $net
    diffusion MDL $k [expr {$k == 2 ? "vss" : $net}]
}
foreach {k net} {0 dd 1 bsense 2 v2 3 ngate} {
    gate MDA $k $net
}
foreach {k net} {0 dd 1 dd 2 dd 3 ngate} {
    gate MDL $k $net
}

# Converter
diffusion MPD 0 pgate
gate      MPD 0 pgate
diffusion MPD 1 vdd
diffusion MCAS 0 pgate
gate      MCAS 0 dtail
diffusion MCAS 1 casc
diffusion MCONV 0 casc
gate      MCONV 0 ngate
diffusion MCONV 1 vss

# Clamps, right of MPD
clamp pmos MCLP 42.0 pgate on  vdd
clamp nmos MCLN 46.0 ngate off vss

# Tie rings
foreach name {MI2 MDT MDA MPD} {
    ring $name vdd
}
foreach name {MCI1 MI1 MDL MCAS MCONV} {
    ring $name vss
}

# -----------------------------------------------------------------------------
# Rz and CNG
# -----------------------------------------------------------------------------

# ngate from the Rz top head down to its track
lassign [terminal RZ/R1] rx ry
stack 2 3 [expr {$rx - 0.3}] [expr {$ry - 0.15}] [expr {$rx + 0.3}] [expr {$ry + 0.15}]
stub ngate [expr {$rx - 0.3}] [expr {$rx + 0.3}] [expr {$ry - 0.15}] [expr {$ry + 0.15}]

# ncomp from the Rz bottom head to the CNG top plate
# The stack stays 0.9 um clear of the MIM (MIM.i in Magic's deck).
lassign [terminal RZ/R2] rx ry
wire  metal1 $rx [expr {$ry - 0.25}] 1.9 [expr {$ry + 0.25}]
stack 1 6    1.6 [expr {$ry - 1.0}] 3.6 [expr {$ry + 1.0}]
wire  metal6 1.28 [expr {$ry - 1.32}] 7.0 [expr {$ry + 1.32}]

# CNG bottom plate up to the vss track on Metal5
set ty [dict get $tracks vss]
wire  metal5 49.0 45.0 50.4 [expr {$ty + 0.3}]
stack 4 5    49.0 [expr {$ty - 0.3}] 50.4 [expr {$ty + 0.3}]
dict lappend reach vss 49.0 50.4

# -----------------------------------------------------------------------------
# Tracks and ports
# -----------------------------------------------------------------------------

tracks_draw $right {vdd vss nbias pbias ncas v1 v2 bsense ngate pgate on off}

finish isebuf_replica
