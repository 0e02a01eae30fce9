# -----------------------------------------------------------------------------
# isebuf_output.tcl    output pair with replica fingers M1 and M2
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# -----------------------------------------------------------------------------
# Finger helpers
# -----------------------------------------------------------------------------
# The generators label every diffusion but the last, and findlabel leaves the
# box where it was for a missing label, so diffusions are counted from the
# first two. Gate labels sit on the upper pad; the lower pad is its mirror
# about the diffusion centre. A label's lower left corner is taken, since its
# centre lies off the 5 nm grid.

proc spot {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

proc diffusion {device k} {
    lassign [spot $device/D0] x0 y
    lassign [spot $device/S1] x1
    return [list [expr {$x0 + $k * ($x1 - $x0)}] $y]
}

proc gate {device k end} {
    lassign [spot $device/G$k] x y
    lassign [diffusion $device 0] _ centre
    if {$end eq "bottom"} {
        set y [expr {2 * $centre - $y}]
    }
    return [list $x $y]
}

# Gate pad to the outer diffusion of its own finger
# side is -1 for the diffusion on the left and 1 for the one on the right;
# pad is the half width of the gate pad.
proc tie_gate {device k side pad} {
    lassign [diffusion $device [expr {$side < 0 ? $k : $k + 1}]] sx sy
    foreach end {top bottom} {
        lassign [gate $device $k $end] gx gy
        set low  [expr {min($gx - $side * $pad, $sx + $side * 0.15)}]
        set high [expr {max($gx - $side * $pad, $sx + $side * 0.15)}]
        wire metal1 $low [expr {$gy - 0.08}] $high [expr {$gy + 0.08}]
        wire metal1 [expr {$sx - 0.15}] [expr {min($gy, $sy)}] [expr {$sx + 0.15}] [expr {max($gy, $sy)}]
    }
}

# Gate bar over fingers first to last at one end
# grow thickens the bar away from the fingers, where the ring has no metal.
proc gate_bar {device first last end pad grow} {
    lassign [gate $device $first $end] x1 y
    lassign [gate $device $last $end]  x2
    set low  [expr {$y - 0.08 - ($end eq "bottom" ? $grow : 0)}]
    set high [expr {$y + 0.08 + ($end eq "top" ? $grow : 0)}]
    wire metal1 [expr {$x1 - $pad}] $low [expr {$x2 + $pad}] $high
}

# Metal2 stripe of one diffusion carried to the level y
proc extend {device k y} {
    lassign [diffusion $device $k] x sy
    wire metal2 [expr {$x - 0.1}] [expr {min($y, $sy)}] [expr {$x + 0.1}] [expr {max($y, $sy)}]
}

# Via2 down the Metal2 stripe of one diffusion
proc strap {device k y1 y2} {
    lassign [diffusion $device $k] x
    box values [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    paint via2
}

# Tie ring side carried up to Metal3
proc ring_stack {x1 y1 x2 y2} {
    wire  metal1 $x1 $y1 $x2 $y2
    stack 1 3 [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}]
}

load isebuf_output

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# Fingers 0 and 11 of each output device are dummies. M1 and M2 sit in line
# with them, each with a dummy finger beyond it. Moutp and M1 need wells of
# their own (vddo and vdd), so the pMOS row breaks for 1.8 um of p-well.
# Gates are contacted at both ends, because the generators leave pSD short of
# a gate end without contacts. The ring side beyond the gate exit is drawn
# without metal, so the bar can leave on Metal1.

set left    -1.0
set right   18.0
set pmos_x   1.2
set pmos_y   8.0
set m1_x    14.4
set m2_x    13.58
set pfet    {w 8 l 0.4 guard 1 viagate 0 gtc 0 full_metal 0}
set nfet    {w 2.0 l 0.6 guard 1 viagate 0 gbc 0 full_metal 0}

box values $pmos_x $pmos_y $pmos_x $pmos_y
magic::gencell sg13g2::sg13_lv_pmos Moutp nf 12 {*}$pfet

box values $m1_x $pmos_y $m1_x $pmos_y
magic::gencell sg13g2::sg13_lv_pmos M1 nf 2 {*}$pfet

box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos Moutn nf 12 {*}$nfet

box values $m2_x 0 $m2_x 0
magic::gencell sg13g2::sg13_lv_nmos M2 nf 2 {*}$nfet

# nMOS row levels
# Straps stay inside the source stripes, which reach 0.77 um either side of the
# diffusion centre at w = 1.6 um.
lassign [diffusion Moutn 0] _ nmos_mid
set nmos_low  [expr {$nmos_mid - 0.64}]
set nmos_high [expr {$nmos_mid + 0.64}]
set nmos_top  [expr {$nmos_mid + 1.01}]

# -----------------------------------------------------------------------------
# Output bus
# -----------------------------------------------------------------------------

set bus_low  4.7
set bus_high 7.2
wire  metal2 $left $bus_low 11.6 $bus_high
wire  metal3 $left $bus_low 11.6 $bus_high
stack 2 3 [expr {$left + 0.2}] [expr {$bus_low + 0.2}] 11.4 [expr {$bus_high - 0.2}]

# Drains, widened outside the devices
foreach k {2 4 6 8 10} {
    extend Moutp $k [expr {$bus_high - 0.1}]
    lassign [diffusion Moutp $k] x
    wire metal2 [expr {$x - 0.2}] [expr {$bus_high - 0.1}] [expr {$x + 0.2}] [expr {$pmos_y + 0.3}]
    extend Moutn $k [expr {$bus_low + 0.1}]
    lassign [diffusion Moutn $k] x
    wire metal2 [expr {$x - 0.2}] $nmos_top [expr {$x + 0.2}] [expr {$bus_low + 0.1}]
}

# -----------------------------------------------------------------------------
# Moutp and M1
# -----------------------------------------------------------------------------

# x gate bars and the way out above the ring
gate_bar Moutp 1 10 top    0.18 0.12
gate_bar Moutp 1 10 bottom 0.18 0
lassign [gate Moutp 1 top] gx gy
wire  metal1 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] [expr {$pmos_y + 10.0}]
stack 1 2    [expr {$gx - 0.2}] [expr {$pmos_y + 9.5}] [expr {$gx + 0.2}] [expr {$pmos_y + 10.0}]
wire  metal2 $left [expr {$pmos_y + 9.5}] [expr {$gx + 0.2}] [expr {$pmos_y + 10.0}]

# Dummies to vddo
tie_gate Moutp 0  -1 0.18
tie_gate Moutp 11  1 0.18

# vddo strap over the sources
set pmos_low  [expr {$pmos_y + 0.8}]
set pmos_high [expr {$pmos_y + 8.4}]
wire metal3 $left [expr {$pmos_y + 0.4}] [expr {$pmos_x + 10.9}] [expr {$pmos_y + 8.8}]
foreach k {0 1 3 5 7 9 11 12} {
    strap Moutp $k $pmos_low $pmos_high
}
ring_stack [expr {$pmos_x - 0.55}]  [expr {$pmos_y + 0.8}] [expr {$pmos_x + 0.08}]  [expr {$pmos_y + 8.2}]
ring_stack [expr {$pmos_x + 10.3}]  [expr {$pmos_y + 0.8}] [expr {$pmos_x + 10.85}] [expr {$pmos_y + 8.2}]

# M1 diode at v1, dummy to vdd
tie_gate M1 0 -1 0.18
tie_gate M1 1  1 0.18
set v1_low  6.6
set v1_high 7.0
extend M1 0 $v1_low
lassign [diffusion M1 0] x
wire metal2 [expr {$x - 0.1}] $v1_low $right $v1_high

# vdd strap
wire metal3 [expr {$m1_x + 1.0}] [expr {$pmos_y + 0.4}] $right [expr {$pmos_y + 8.8}]
foreach k {1 2} {
    strap M1 $k $pmos_low $pmos_high
}
ring_stack [expr {$m1_x + 2.5}] [expr {$pmos_y + 0.8}] [expr {$m1_x + 3.05}] [expr {$pmos_y + 8.2}]

# -----------------------------------------------------------------------------
# Moutn and M2
# -----------------------------------------------------------------------------

# y gate bars and the way out below the ring
gate_bar Moutn 1 10 top    0.28 0
gate_bar Moutn 1 10 bottom 0.28 0.12
lassign [gate Moutn 1 bottom] gx gy
wire  metal1 [expr {$gx - 0.15}] -1.0 [expr {$gx + 0.15}] $gy
stack 1 2    [expr {$gx - 0.2}] -1.0 [expr {$gx + 0.2}] -0.5
wire  metal2 $left -1.0 [expr {$gx + 0.2}] -0.5

# Dummies to vsso
tie_gate Moutn 0  -1 0.28
tie_gate Moutn 11  1 0.28

# vsso strap over the sources
wire metal3 $left 0.5 12.6 3.5
foreach k {0 1 3 5 7 9 11 12} {
    strap Moutn $k $nmos_low $nmos_high
}

# M2 diode at v2, dummy to vss
tie_gate M2 0 -1 0.28
tie_gate M2 1  1 0.28
set v2_low  4.6
set v2_high 5.0
extend M2 0 $v2_high
lassign [diffusion M2 0] x
wire metal2 [expr {$x - 0.1}] $v2_low $right $v2_high

# vss strap and the two substrate rings
# Moutn's source is vsso, so its ring is joined to vss and never to the strap
# above it, because two grounds on the substrate are shorted by extraction.
wire metal3 14.7 0.5 $right 3.5
foreach k {1 2} {
    strap M2 $k $nmos_low $nmos_high
}
ring_stack [expr {$m2_x + 2.9}] [expr {$nmos_low - 0.15}] [expr {$m2_x + 3.45}] [expr {$nmos_high + 0.15}]
wire metal1 12.7 $nmos_low [expr {$m2_x + 0.08}] $nmos_high

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin vddo metal3 $left [expr {$pmos_y + 0.4}] [expr {$left + 0.5}] [expr {$pmos_y + 8.8}]
pin vsso metal3 $left 0.5 [expr {$left + 0.5}] 3.5
pin vss  metal3 [expr {$right - 0.5}] 0.5 $right 3.5
pin x    metal2 $left [expr {$pmos_y + 9.5}] [expr {$left + 0.5}] [expr {$pmos_y + 10.0}]
pin y    metal2 $left -1.0 [expr {$left + 0.5}] -0.5
pin out  metal3 $left $bus_low [expr {$left + 0.5}] $bus_high
pin vdd  metal3 [expr {$right - 0.5}] [expr {$pmos_y + 0.4}] $right [expr {$pmos_y + 8.8}]
pin v1   metal2 [expr {$right - 0.5}] $v1_low $right $v1_high
pin v2   metal2 [expr {$right - 0.5}] $v2_low $right $v2_high

finish isebuf_output
