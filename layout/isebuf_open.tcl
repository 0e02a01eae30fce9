# -----------------------------------------------------------------------------
# isebuf_open.tcl    seven drawn leaves assembled, node B split
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# Leaf views from their GDS
# The device cells that writeall leaves as .mag files came back on a 10 nm
# grid, and the 0.13 um trim inverters of the battery extracted at 0.12 um.
# Each leaf is read from its finished GDS instead, which keeps the 5 nm
# geometry and the EXTBlock that Magic needs to see an rppd. Cells shared by
# two leaves are the same device and are read once.
foreach leaf {isebuf_enable isebuf_bias isebuf_input isebuf_replica isebuf_battery isebuf_output isebuf_comp} {
    set view [file join .. $leaf.gds]
    if {![file exists $view]} {
        error "no drawn view of $leaf"
    }
    gds read $view
    if {[cellname list exists $leaf] eq 0} {
        error "$view holds no cell $leaf"
    }
}

load isebuf_open

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Metal1 tie strip up to a TopMetal1 pad
# The strip is only 0.3 um high, so Via4 and TopVia1 sit on a pad of their
# own above the lower stack.
proc riser {x y wx} {
    via 1 4 $x $y $wx 0.3
    box values [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    paint via4
    paint via5
    wire metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# TopVia2 from a TopMetal1 pad to TopMetal2
# The cut is 0.9 um with 0.5 um of both metals around it.
proc topvia {x y} {
    box values [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    paint via6
}

# Leaf placement with the bounding box corner on (x, y)
proc leaf {cell name x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $name
    select cell $name
    lassign [box values] x1 y1
    select clear
    if {abs($x1 - $x) > 0.001 || abs($y1 - $y) > 0.001} {
        error "$name landed at $x1 $y1"
    }
}

# Port patch of a placed leaf, checked
# findlabel leaves the box where it was for a missing label, so the box is
# parked off the layout first and a box still there stops the script.
proc patch {label} {
    box values -1000 -1000 -1000 -1000
    findlabel $label
    set found [box values]
    if {[lindex $found 0] == -1000} {
        error "no label $label"
    }
    return $found
}

proc centre {label} {
    lassign [patch $label] x1 y1 x2 y2
    return [list [expr {round(($x1 + $x2) * 100) / 200.0}] \
                 [expr {round(($y1 + $y2) * 100) / 200.0}]]
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# The replica and the flipped battery share a channel at X 53.5 to 66, where
# the replica tracks meet the battery ports. Bias and the output pair sit
# above them, the input pair and the capacitors on top.

leaf isebuf_replica xreplica 0    0
leaf isebuf_battery xbattery 66.0 -16.98 v
leaf isebuf_bias    xbias    0    103.0
leaf isebuf_output  xoutput  82.0 103.0   h
leaf isebuf_input   xinput   0    138.0   v
leaf isebuf_comp    xcomp    53.0 138.0
leaf isebuf_enable  xenable  25.0 88.6    180

set column(nbias)  54.3
set column(pbias)  55.1
set column(vdd)    56.0
set column(bsense) 56.9
set column(ngate)  57.7
set column(pgate)  58.5
set column(vss)    59.4
set column(ibias)  60.3
set column(v1)     61.1
set column(v2)     61.9
set xcolumn        64.5

set yvss      100.2
set yvdd      124.0
set ycut      127.0
set ytop      221.0
set xgap      52.5

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

# Replica tracks out to their columns
foreach net {nbias pbias vdd bsense ngate pgate vss ibias v1 v2} {
    set track [expr {$net eq "ibias" ? "ncas" : $net}]
    lassign [patch xreplica/$track] x1 y1 x2 y2
    set x $column($net)
    set width [expr {$net in {vdd vss} ? 0.6 : 0.3}]
    wire metal4 $x2 $y1 [expr {$x + $width / 2.0}] $y2
    set y($net) [expr {($y1 + $y2) / 2.0}]
    via 4 5 $x $y($net) $width [expr {$y2 - $y1}]
}

# Battery ports extended into the channel on Metal3
foreach net {ngate pgate v1} {
    lassign [patch xbattery/$net] x1 y1 x2 y2
    set yb [expr {($y1 + $y2) / 2.0}]
    set x $column($net)
    vwire metal5 $x $y($net) $yb
    via 3 5 $x $yb 0.4 0.4
    wire metal3 [expr {$x - 0.15}] $y1 $x2 $y2
    set ybattery($net) $yb
}

# Battery vdd rail, jogged below the pgate line and carried on Metal4
lassign [patch xbattery/vdd] x1 y1 x2 y2
set yjog [expr {$y1 - 1.5}]
wire metal1 65.0 $y1 $x2 $y2
wire metal1 65.0 [expr {$yjog - 0.25}] 65.5 $y2
via 1 4 65.25 $yjog 0.5 0.5
hwire metal4 $yjog $column(vdd) 65.25 0.5
via 4 5 $column(vdd) $yjog 0.6 0.5

# -----------------------------------------------------------------------------
# Columns up to the cells above
# -----------------------------------------------------------------------------

# nbias across the bias cell to its left end
lassign [centre xbias/nbias] xp yp
vwire metal5 $column(nbias) $y(nbias) $yp
hwire metal5 $yp $xp $column(nbias)
via 3 5 $xp $yp 0.5 0.3

# pbias to the bias diode and on to the input pair
lassign [centre xbias/pbias] xp yp
vwire metal5 $column(pbias) $y(pbias) $yp
via 3 5 $xp $yp 0.5 0.3
# The input's vdd column lies 0.1 um from its pbias port on Metal4, so the
# stack sits outside the cell.
lassign [patch xinput/pbias] x1 y1 x2 y2
set xi [expr {$x1 - 0.65}]
set yi [expr {($y1 + $y2) / 2.0}]
wire metal3 [expr {$xi - 0.2}] $y1 $x2 $y2
via 3 5 $xi $yi 0.4 0.4
hwire metal5 $yp $xi $column(pbias)
vwire metal5 $xi $yp $yi

# ibias to the bias cascodes, where the port is labelled
lassign [centre xbias/ibias] xp yp
vwire metal5 $column(ibias) $y(ibias) $yp
hwire metal5 $yp $column(ibias) $xp
via 3 5 $xp $yp 0.5 0.3
set ibias_pin [list $xp $yp]

# v1 and v2 to the output pair, on Metal2 stubs left of it
foreach net {v1 v2} {
    lassign [patch xoutput/$net] x1 y1 x2 y2
    set yo [expr {($y1 + $y2) / 2.0}]
    wire metal2 80.0 $y1 $x2 $y2
    via 2 5 80.3 $yo 0.6 0.4
    vwire metal5 $column($net) $y($net) $yo
    hwire metal5 $yo $column($net) 80.3
}

# bsense up to its pin below the vss strap
vwire metal5 $column(bsense) $y(bsense) 96.5
set bsense_pin [list $column(bsense) 96.5]

# -----------------------------------------------------------------------------
# x
# -----------------------------------------------------------------------------
# x leaves the battery on Metal3, rises on Metal4 over the bias cell and meets
# the output gate on its right. A TopMetal1 strap lands on the Cb top plate.

lassign [patch xbattery/x] x1 y1 x2 y2
set yx [expr {($y1 + $y2) / 2.0}]
wire metal3 [expr {$xcolumn - 0.3}] $y1 $x2 $y2
via 3 4 $xcolumn $yx 0.3 0.3
vwire metal4 $xcolumn $yx $ycut 0.4

lassign [patch xoutput/x] x1 y1 x2 y2
set yo [expr {($y1 + $y2) / 2.0}]
wire metal2 $x1 $y1 102.4 $y2
via 2 4 102.0 $yo 0.8 0.5
vwire metal4 102.0 $yo $ycut 0.4
hwire metal4 $ycut $xcolumn 102.0 0.4

via 4 6 90.0 $ycut 1.2 1.2
wire metal6 89.0 [expr {$ycut - 1.0}] 91.0 140.5

# -----------------------------------------------------------------------------
# y
# -----------------------------------------------------------------------------
# The input cell drives y on Metal3 down the gap beside the comp cell and
# across under Cb to the comp stack between the capacitors. The battery and
# the output gate join y from below on Metal4, and a Metal5 stub lands on the
# bottom edge of the Cb plate, below its MIM.

lassign [patch xinput/y] x1 y1 x2 y2
lassign [centre xcomp/y] cx cy
set yi [expr {($y1 + $y2) / 2.0}]
wire  metal3 $x1 $y1 [expr {$xgap + 0.15}] $y2
vwire metal3 $xgap $yi $cy
hwire metal3 $cy $xgap [expr {$cx - 0.85}]

lassign [patch xbattery/y] x1 y1 x2 y2
set xy [expr {($x1 + $x2) / 2.0}]
set yb [expr {($y1 + $y2) / 2.0}]
via 3 4 $xy $yb 0.6 0.3
wire metal4 [expr {$xy - 0.3}] [expr {$yb - 0.2}] [expr {$xy + 0.9}] [expr {$yb + 0.2}]
set ymeet 130.0
vwire metal4 $xy $yb $ymeet 0.4

lassign [patch xoutput/y] x1 y1 x2 y2
set yo [expr {($y1 + $y2) / 2.0}]
wire metal2 $x1 $y1 102.4 $y2
via 2 4 102.0 $yo 0.8 0.5
hwire metal4 $yo 102.0 $xy 0.4

set xplate 95.0
hwire metal4 $ymeet $xplate $xy 0.4
via 4 5 $xplate $ymeet 0.6 0.6
vwire metal5 $xplate $ymeet 138.4 1.0

# -----------------------------------------------------------------------------
# out, vddo and vsso
# -----------------------------------------------------------------------------
# The output bus rises to Metal5 over the pair and runs 2 um wide to the Cc
# bottom plate on the right edge of the comp cell.

lassign [patch xoutput/out] x1 y1 x2 y2
set yout [expr {($y1 + $y2) / 2.0}]
stack 3 5 90.5 [expr {$y1 + 0.3}] 100.5 [expr {$y2 - 0.3}]
lassign [patch xcomp/out] cx1 cy1 cx2 cy2
set xout 144.5
wire metal5 90.5 [expr {$yout - 1.0}] [expr {$xout + 1.0}] [expr {$yout + 1.0}]
wire metal5 [expr {$xout - 1.0}] [expr {$yout - 1.0}] [expr {$xout + 1.0}] $cy2
wire metal5 $cx1 $cy1 [expr {$xout + 1.0}] $cy2
set out_pin [list 90.5 [expr {$yout - 1.0}] 92.5 [expr {$yout + 1.0}]]

lassign [patch xoutput/vddo] x1 y1 x2 y2
stack 3 5 90.5 [expr {$y1 + 0.5}] 100.5 [expr {$y2 - 0.5}]
set vddo_pin [list 90.5 [expr {$y1 + 0.5}] 100.5 [expr {$y2 - 0.5}]]

lassign [patch xoutput/vsso] x1 y1 x2 y2
stack 3 5 90.5 [expr {$y1 + 0.3}] 100.5 [expr {$y2 - 0.3}]
set vsso_pin [list 90.5 [expr {$y1 + 0.3}] 100.5 [expr {$y2 - 0.3}]]

# -----------------------------------------------------------------------------
# vss on TopMetal1
# -----------------------------------------------------------------------------
# One strap runs above the replica and the battery, a second over the input
# cell's resistors, and a riser on the left joins them.

set xleft 2.0
hwire metal6 $yvss 1.0 146.0 2.0
vwire metal6 $xleft $yvss $ytop 2.0
hwire metal6 $ytop 1.0 99.5 2.0

# replica vss column
vwire metal5 $column(vss) $y(vss) $yvss 0.6
via 5 6 $column(vss) $yvss 0.8 1.0

# battery rail, at its far end
lassign [patch xbattery/vss] x1 y1 x2 y2
set xb 128.0
wire metal1 [expr {$xb - 0.4}] $y1 [expr {$xb + 0.4}] [expr {$y2 + 0.5}]
via 1 4 $xb [expr {$y2 + 0.15}] 0.6 0.5
vwire metal4 $xb [expr {$y2 + 0.15}] $yvss 0.6
via 4 6 $xb $yvss 1.0 1.0

# bias tie strip
lassign [patch xbias/vss] x1 y1 x2 y2
set xs 70.0
set ys [expr {($y1 + $y2) / 2.0}]
via 1 4 $xs $ys 0.6 0.3
vwire metal4 $xs $ys $yvss 0.6
via 4 6 $xs $yvss 1.0 1.0

# output pair tie rings
lassign [patch xoutput/vss] x1 y1 x2 y2
stack 3 6 $x1 [expr {$y1 + 0.3}] [expr {$x1 + 2.4}] [expr {$y2 - 0.3}]
wire metal6 [expr {$x1 - 0.32}] $yvss [expr {$x1 + 2.72}] $y2

# comp rppd tie, up the gap between the capacitors and past the cell
lassign [centre xcomp/vss] xc yc
via 1 4 $xc $yc 1.2 0.3
vwire metal4 $xc $yc $ytop 0.6
via 4 6 $xc $ytop 1.0 1.0

# input tie strip, on top
lassign [centre xinput/vss] xi yi
via 1 4 $xi $yi 0.8 0.3
vwire metal4 $xi $yi $ytop 0.6
via 4 6 $xi $ytop 1.0 1.0

# -----------------------------------------------------------------------------
# vdd on TopMetal2
# -----------------------------------------------------------------------------

set xvddleft  45.7
hwire metal7 $yvdd $xvddleft 85.3 2.0

# replica column and the battery rail
vwire metal5 $column(vdd) $y(vdd) $yvdd 0.6
via 5 6 $column(vdd) $yvdd 1.0 1.0
wire metal6 [expr {$column(vdd) - 1.0}] [expr {$yvdd - 1.0}] \
            [expr {$column(vdd) + 1.0}] [expr {$yvdd + 1.0}]
topvia $column(vdd) $yvdd

# bias well tie
lassign [centre xbias/vdd] xp yp
riser $xp $yp 1.0
topvia $xp $yp
vwire metal7 $xp $yvdd $yp 2.0

# input well tie, at the bottom
# The riser stands on the tie strip in line with the bias riser, because at
# the port its TopMetal1 pad would come within 1.64 um of the Cb plate (TM1.b).
lassign [centre xinput/vdd] xi yi
riser $xp $yi 1.0
topvia $xp $yi
vwire metal7 $xp $yvdd $yi 2.0

# output pair, M1 and M2 wells
lassign [patch xoutput/vdd] x1 y1 x2 y2
set xo [expr {$x1 + 1.2}]
set yo [expr {($y1 + $y2) / 2.0}]
stack 3 6 [expr {$xo - 1.0}] [expr {$yo - 1.0}] [expr {$xo + 1.0}] [expr {$yo + 1.0}]
topvia $xo $yo
vwire metal7 $xo $yo $yvdd 2.0

# -----------------------------------------------------------------------------
# bforce
# -----------------------------------------------------------------------------

lassign [patch xbattery/bforce] x1 y1 x2 y2
set xf [expr {($x1 + $x2) / 2.0}]
set yf [expr {($y1 + $y2) / 2.0}]
via 3 5 $xf $yf 0.6 0.3
wire metal4 [expr {$xf - 0.9}] [expr {$yf - 0.15}] [expr {$xf + 0.3}] [expr {$yf + 0.15}]
vwire metal5 $xf $yf 96.5

# -----------------------------------------------------------------------------
# Enable cell
# -----------------------------------------------------------------------------
# The enable cell sits turned above the replica, its signal ports facing the
# channel. enb and on rise past the channel on Metal5 at x 58.5 and 59.4 and
# come down onto the top edge of the bias cell, from where on also rises to
# the input cell's port on Metal4. on and off reach the replica on Metal5
# just right of the enable cell, and cross to the battery's right edge on
# Metal5 between the battery and the vss strap.

set xenb    58.5
set xon     59.4
set xoff    52.4
set xonrep  53.3
set xeast   63.0
set xoffup  63.8
set xondown 146.4
set xoffdn  147.2
set yon     102.6
set yoff    101.9
set yswitch 101.2
set yenb    135.5
set yonbias 136.3

# Rails
lassign [patch xenable/vdd] x1 y1 x2 y2
set yr [expr {($y1 + $y2) / 2.0}]
wire metal1 $x2 $y1 [expr {$x2 + 0.7}] $y2
via 1 4 [expr {$x2 + 0.4}] $yr 0.5 0.3
hwire metal4 $yr [expr {$x2 + 0.4}] $column(vdd)
via 4 5 $column(vdd) $yr 0.6 0.3

lassign [patch xenable/vss] x1 y1 x2 y2
set yr [expr {($y1 + $y2) / 2.0}]
set xs 24.5
wire metal1 [expr {$xs - 0.3}] $y1 $x1 $y2
via 1 4 $xs $yr 0.6 0.3
vwire metal4 $xs $yr $yvss 0.6
via 4 6 $xs $yvss 1.0 1.0

# nbias from its column
lassign [centre xenable/nbias] xp yp
hwire metal3 $yp $xp $column(nbias)
via 3 5 $column(nbias) $yp 0.5 0.3

# Enable port up the channel and down onto the bias cell's top edge
# Returns the port's height.
proc up_to_bias {net x ytop} {
    global yswitch
    lassign [centre xenable/$net] xp yp
    hwire metal3 $yp $xp $x
    via 3 4 $x $yp 0.3 0.3
    vwire metal4 $x $yp $yswitch
    via 4 5 $x $yswitch 0.3 0.3
    vwire metal5 $x $yswitch $ytop
    via 4 5 $x $ytop 0.3 0.3
    lassign [centre xbias/$net] xb yb
    hwire metal4 $ytop $xb $x
    via 3 4 $xb $ytop 0.3 0.3
    vwire metal3 $xb $yb $ytop
    return $yp
}

# From a Metal5 line at x across the channel on Metal4, over the battery on
# Metal5 at height y, and down its right edge to its port
proc over_battery {net x y xup xdown} {
    via 4 5 $x $y 0.3 0.3
    hwire metal4 $y $x $xup
    via 4 5 $xup $y 0.3 0.3
    hwire metal5 $y $xup $xdown
    via 4 5 $xdown $y 0.3 0.3
    lassign [centre xbattery/$net] xb yb
    vwire metal4 $xdown $yb $y
    via 3 4 $xdown $yb 0.3 0.3
    hwire metal3 $yb $xb $xdown
}

# enb to the bias cell
up_to_bias enb $xenb $yenb

# on to the bias cell, the input cell, the replica and the battery
set yp [up_to_bias on $xon $yonbias]
lassign [centre xinput/on] xi yi
lassign [centre xbias/on] xb
hwire metal4 $yonbias $xi $xb
vwire metal4 $xi $yonbias $yi

lassign [centre xreplica/on] xr yr
via 4 5 $xonrep $yr 0.3 0.3
vwire metal5 $xonrep $yr $yp
via 3 5 $xonrep $yp 0.5 0.3

over_battery on $xon $yon $xeast $xondown

# off to the replica and the battery
lassign [centre xenable/off] xp yp
hwire metal3 $yp $xp $xoff
via 3 5 $xoff $yp 0.5 0.3
lassign [centre xreplica/off] xr yr
via 4 5 $xoff $yr 0.3 0.3
vwire metal5 $xoff $yr $yoff
over_battery off $xoff $yoff $xoffup $xoffdn

# ry named for the benches
lassign [patch xbattery/ry] x1 y1 x2 y2
box values $x1 $y1 $x2 $y2
label ry c metal3

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc mark {name layer x y {half 0.3}} {
    pin $name $layer [expr {$x - $half}] [expr {$y - $half}] \
                     [expr {$x + $half}] [expr {$y + $half}]
}

mark vdd    metal7 $xvddleft $yvdd 1.0
mark vss    metal6 10.0      $yvss 1.0
pin  vddo   metal5 {*}$vddo_pin
pin  vsso   metal5 {*}$vsso_pin
pin  out    metal5 {*}$out_pin
mark ibias  metal5 {*}$ibias_pin 0.15
mark bsense metal5 {*}$bsense_pin
mark bforce metal5 $xf 96.5
foreach net {inp inn trim0 trim1 trim2 trim3 en} leafcell {xinput xinput xbattery xbattery xbattery xbattery xenable} {
    pin $net metal3 {*}[patch $leafcell/$net]
}

finish isebuf_open
