# -----------------------------------------------------------------------------
# isebuf_enable.tcl    enable gates and bias-present detector
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

load isebuf_enable

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Terminal centre, checked
# findlabel leaves the box where it was for a missing label.
proc point {label} {
    box values -1000 -1000 -1000 -1000
    findlabel $label
    if {[lindex [box values] 0] == -1000} {
        error "no label $label"
    }
    spot $label
}

# Device with its lower left corner on (x, y), turned as asked
proc device {type name x y w l turns args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 botc 0 {*}$args
    select cell $name
    foreach turn $turns {
        $turn
    }
    select clear
}

# Metal2 line between two y, with a Via2 onto a track
proc line {net x y1 y2} {
    global level
    vwire metal2 $x $y1 $y2 0.2
    via2 $x $level($net)
    hit $net $x
}

# Gate bridge from pad to pad, with a Via1 pad beside it on a track
# The Via1 pad is 0.3 by 0.48 um for M2.d, and its Via2 goes in with the
# tracks.
proc bridge {net lower upper xtap} {
    global level
    lassign [point $lower/G] x ylow
    lassign [point $upper/G] x yhigh
    wire metal1 [expr {$x - 0.15}] $ylow [expr {$x + 0.15}] $yhigh
    set y $level($net)
    wire metal1 [expr {min($x, $xtap) - 0.15}] [expr {$y - 0.24}] \
                [expr {max($x, $xtap) + 0.15}] [expr {$y + 0.24}]
    via 1 2 $xtap $y 0.3 0.48
    via2 $xtap $y
    hit $net $xtap
}

# Metal1 from a strip to a rail
proc strap {label yrail} {
    lassign [point $label] x y
    vwire metal1 $x $y $yrail 0.26
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Inverter, NOR and inverter columns from the left, then MDET under the
# MPU pull-up, which spans the rest of the cell. In each column the pMOS is
# turned upside down, so that both gate pads face the channel, where a
# Metal1 bridge joins them and Metal2 lines join the drains. The signal
# tracks in the channel run out to the left edge.

set xcolumns   {0.8 1.9 3.0 4.1}
set xdet       5.2
set xpull      [expr {$xdet - 0.31}]
set right      26.6

set ytie       0.1
set ynmos      0.7
set ypmos      4.45
set ywelltie   [expr {$ypmos + 2.8}]
set ytop       [expr {$ywelltie + 0.65}]

track en       1.85
track nbias    2.4
track enb      2.95
track det      3.5
track on       4.05
track off      4.6

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# A pMOS cell carries 0.31 um of well margin on each side, so it sits that
# far left of its nMOS to line up the strips. No gate has a via, whose
# Metal2 would come within 0.2 um of the drain line beside it, and the small
# nMOS sources have no Via1, whose Metal2 stub alone fails M2.d.
# MPU's gate contact is cut to half its length, with no via, because a full
# one comes 0.16 um from the end strips at this width (M1.b); the generator
# draws a gate via full length whatever the coverage.

set gates {
    {MEN  {}       MEP  upsidedown            1}
    {MNN1 {}       MNP1 {upsidedown sideways} 2}
    {MNN2 sideways MNP2 {upsidedown sideways} 2}
    {MON  {}       MOP  upsidedown            1}
}
foreach x $xcolumns gate $gates {
    lassign $gate lower lower_turns upper upper_turns width
    device $nmos $lower $x $ynmos 0.5 0.13 $lower_turns viagate 0 viasrc 0
    device $pmos $upper [expr {$x - 0.31}] $ypmos $width 0.13 $upper_turns viagate 0
}

device $nmos MDET $xdet  $ynmos 1    2  {} viagate 0
device $pmos MPU  $xpull $ypmos 0.15 20 upsidedown viagate 0 polycov 50

# -----------------------------------------------------------------------------
# Wells and ties
# -----------------------------------------------------------------------------

wire nwell 0 $ypmos $right $ytop
welltap 0.35 $ywelltie [expr {$right - 0.35}] [expr {$ywelltie + 0.3}]
wire metal1 0 $ywelltie $right [expr {$ywelltie + 0.3}]
subtap 0.1 $ytie [expr {$right - 0.1}] [expr {$ytie + 0.3}]
wire metal1 0 $ytie $right [expr {$ytie + 0.3}]

set yvdd [expr {$ywelltie + 0.15}]
set yvss [expr {$ytie + 0.15}]

# Inverter from a facing nMOS and pMOS
proc inverter {lower upper in out} {
    global yvss yvdd
    lassign [point $lower/D] x ylow
    lassign [point $upper/D] x yhigh
    line $out $x $ylow $yhigh
    lassign [point $lower/S] xtap
    bridge $in $lower $upper $xtap
    strap $lower/S $yvss
    strap $upper/S $yvdd
}

# -----------------------------------------------------------------------------
# Enable inverter
# -----------------------------------------------------------------------------

inverter MEN MEP en enb

# -----------------------------------------------------------------------------
# NOR
# -----------------------------------------------------------------------------
# MNP1 and MNP2 are turned so that nor1 sits on their facing strips.

lassign [point MNN1/D] x ylow
line on $x $ylow [expr {$level(on) + 0.2}]
lassign [point MNN1/S] xtap
bridge enb MNN1 MNP1 $xtap

lassign [point MNN2/D] x ylow
lassign [point MNP2/D] x yhigh
line on $x $ylow $yhigh
lassign [point MNN2/S] xtap
bridge det MNN2 MNP2 $xtap

lassign [point MNP1/D] x1 y
lassign [point MNP2/S] x2
hwire metal1 $y $x1 $x2 0.26

foreach label {MNN1/S MNN2/S} {
    strap $label $yvss
}
strap MNP1/S $yvdd

# -----------------------------------------------------------------------------
# Output inverter
# -----------------------------------------------------------------------------

inverter MON MOP on off

# -----------------------------------------------------------------------------
# Bias-present detector
# -----------------------------------------------------------------------------

lassign [point MDET/D] x ylow
lassign [point MPU/D]  x yhigh
line det $x $ylow $yhigh

# nbias from the MDET gate pad up to its track
lassign [point MDET/G] x y
vwire metal1 $x $y $level(nbias) 0.3
via 1 2 $x $level(nbias) 0.3 0.48
via2 $x $level(nbias)
hit nbias $x

strap MDET/S $yvss
strap MPU/S  $yvdd

# MPU end strips grown to the Metal1 and Metal2 minimum areas
lassign [point MPU/D] x y
wire metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.4}]
lassign [point MPU/S] x y
wire metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.6}]

# MPU gate pad down to the vss rail
lassign [point MPU/G] x ygate
vwire metal2 $x $yvss $ygate 0.2
via 1 2 $x $yvss  0.3 0.3
via 1 2 $x $ygate 0.3 0.3

# -----------------------------------------------------------------------------
# Tracks and ports
# -----------------------------------------------------------------------------

foreach net {en nbias enb on off} {
    hit $net 0.25
}

flush

foreach net {en nbias enb on off} {
    set y $level($net)
    pin $net metal3 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}
pin vdd metal1 0 $ywelltie 0.6 [expr {$ywelltie + 0.3}]
pin vss metal1 0 $ytie     0.6 [expr {$ytie + 0.3}]

finish isebuf_enable
