# -----------------------------------------------------------------------------
# isebuf_battery.tcl    battery resistors, current mirrors and trim switches
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

load isebuf_battery

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Label corner of a device pin
# The generators put each pin label on the centre of its contact strip.
# findlabel raises no error for a missing label and leaves the box alone, so
# the box is parked off the layout first and a box still there is an error.
proc pinat {name} {
    box values -1000 -1000 -1000 -1000
    findlabel $name
    set corner [lrange [box values] 0 1]
    if {[lindex $corner 0] == -1000} {
        error "no label $name"
    }
    return $corner
}

proc xpin {name} {
    lindex [pinat $name] 0
}

# MOS with its channel centred on (x, y)
proc device {kind name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set gx [lindex [pinat $name/G] 0]
    set dy [lindex [pinat $name/D] 1]
    select cell $name
    move e [format %.3f [expr {$x - $gx}]]
    move n [format %.3f [expr {$y - $dy}]]
    select clear
}

# Unit rppd strip, lower left corner on (x, y)
proc strip {name x length {y 0}} {
    box values $x $y $x $y
    magic::gencell sg13g2::rppd $name w 1 l $length guard 0 bar 0
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

set pitch          2.0
set head           0.19
set top(p)         97.8
set top(r)         98.6
set bottom(p)      -1.0
set bottom(r)      -1.8
set bottom(bforce) -2.6
set bottom(vss)    -3.4
set ydrop          -4.2
set ytap1          26.0
set ybt            14.0

set xrow0          5.2
set rowpitch       10.7
set yrow(p)        -9.0
set yrow(n)        -15.0
set xlink          53.8

set track(tap3)    4.0
set track(tap2)    5.0
set track(tap1)    6.0
set track(tap0)    7.0
set track(bt)      8.0

set trunk(tap3)    61.0
set trunk(tap2)    61.8
set trunk(tap1)    62.6
set trunk(tap0)    63.4
set trunk(bt)      64.2

set xswitch(3)     67.0
set xswitch(2)     70.0
set xswitch(1)     73.0
set xswitch(0)     76.4
set yswitch        6.0

set xvdd           67.35
set xvss           74.6
set xinv(p)        69.0
set xinv(n)        72.0
set xport          77.5

set yinv(3)        12.9
set yinv(2)        16.5
set yinv(1)        20.1
set yinv(0)        23.7
set yvddtop        26.2

set xsafe(MCY)     59.6
set xsafe(MSWR1)   64.6
set xsafe(MSWT)    67.6
set xsafe(MSWR2)   70.6
set xsafe(MCX)     67.6
set ytwingate      -11.8
set yoff           -12.9
set yon            -8.2
set ybtjog         -5.0

# -----------------------------------------------------------------------------
# Resistor array
# -----------------------------------------------------------------------------
# Strip 0 and strip 24 are dummies. The 8 R and 15 R' units between them
# share one centroid at strip 12.

set pattern {p r p p r p p r p p r p r p p r p p r p p r p}
set chain(r) {}
set chain(p) {}
set i 1
foreach unit $pattern {
    lappend chain($unit) $i
    incr i
}

proc xstrip {i} {
    global pitch
    expr {$pitch * $i + 0.5}
}

foreach i $chain(r) n {1 2 3 4 5 6 7 8} {
    set stripname($i) R$n
}
foreach i $chain(p) n {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set stripname($i) RP$n
}
foreach i {0 24} n {0 1} {
    set stripname($i) RD$n
}
for {set i 0} {$i < 25} {incr i} {
    set length($i) 96
    set base($i)   0
}

# Trim segments
# RPQ hangs from the top so that tap3 is the one node that runs down to the
# switches from the top edge. bt and the taps nearest to it stay short.
foreach i {25 26 27 28 29} segment {RPQ RT3 RT2 RT1 RT0} l {12 96 48 24 12} {
    set stripname($i) $segment
    set length($i)    $l
    set base($i)      0
}
set base(25) 84.0

for {set i 0} {$i < 30} {incr i} {
    strip $stripname($i) [expr {$pitch * $i}] $length($i) $base($i)
}

proc headtop {i} {
    global length base head
    expr {$base($i) + $length($i) + 0.86 - $head}
}

proc headbottom {i} {
    global base head
    expr {$base($i) + $head}
}

# Riser from a head to a Metal3 track
proc riser {i end y} {
    set from [expr {$end eq "top" ? [headtop $i] : [headbottom $i]}]
    vwire metal2 [xstrip $i] $from $y
    via 2 3 [xstrip $i] $y
}

# Series links
# Strip k of a chain enters at the bottom when k is even, so its link to
# strip k + 1 is on the top track.
foreach unit {r p} {
    set strips $chain($unit)
    for {set k 0} {$k < [llength $strips] - 1} {incr k} {
        set a [lindex $strips $k]
        set b [lindex $strips [expr {$k + 1}]]
        if {$k % 2 == 0} {
            set end top
            set y $top($unit)
        } else {
            set end bottom
            set y $bottom($unit)
        }
        riser $a $end $y
        riser $b $end $y
        hwire metal3 $y [xstrip $a] [xstrip $b]
    }
}

# rp15 to RPQ
riser 23 top $top(p)
riser 25 top $top(p)
hwire metal3 $top(p) [xstrip 23] [xstrip 25]

# Dummies shorted along their length and tied to vss
foreach i {0 24} {
    vwire metal2 [xstrip $i] $head [headtop $i]
    riser $i bottom $bottom(vss)
}
hwire metal3 $bottom(vss) [xstrip 0] $xvss

# -----------------------------------------------------------------------------
# Trim segment taps
# -----------------------------------------------------------------------------

# tap3 down the gap beside RPQ
set xgap [expr {[xstrip 25] + $pitch / 2.0}]
hwire metal2 [headbottom 25] [xstrip 25] $xgap
vwire metal2 $xgap [headbottom 25] [headtop 26]
hwire metal2 [headtop 26] $xgap [xstrip 26]
riser 26 top $top(r)
hwire metal3 $top(r) [xstrip 26] $trunk(tap3)

# tap2
riser 26 bottom $bottom(p)
riser 27 bottom $bottom(p)
hwire metal3 $bottom(p) [xstrip 26] $trunk(tap2)

# tap1 over the top of RT1
hwire metal2 [headtop 27] [xstrip 27] [xstrip 28]
vwire metal2 [xstrip 28] [headtop 28] [headtop 27]
via 2 3 [xstrip 28] $ytap1
hwire metal3 $ytap1 [xstrip 28] $trunk(tap1)

# tap0
riser 28 bottom $bottom(r)
riser 29 bottom $bottom(r)
hwire metal3 $bottom(r) [xstrip 28] $trunk(tap0)

# bt
riser 29 top $ybt
hwire metal3 $ybt [xstrip 29] $trunk(bt)

# Trunks to the switches
foreach net {tap3 tap2 tap1 tap0 bt} \
        from [list $top(r) $bottom(p) $ytap1 $bottom(r) $ybt] \
        to   [list $track(tap3) $track(tap2) $track(tap1) $track(tap0) $track(bt)] {
    via 3 4 $trunk($net) $from
    vwire metal4 $trunk($net) $from $to
    via 3 4 $trunk($net) $to
}

# -----------------------------------------------------------------------------
# Source and sink rows
# -----------------------------------------------------------------------------
# Dummies at both ends of each row have every pin on the rail, so LVS drops
# them. MSRCP and MSNKP sit between the pairs that feed R.

set sources {DP0 MSRC1 MSRCP MSRC2 DP1}
set sinks   {DN0 MSNK1 MSNKP MSNK2 DN1}

foreach name $sources k {0 1 2 3 4} {
    set xrow($name) [expr {$xrow0 + $rowpitch * $k}]
    device sg13_lv_pmos $name $xrow($name) $yrow(p) w 4 l 8 nf 1 guard 1
}
foreach name $sinks k {0 1 2 3 4} {
    set xrow($name) [expr {$xrow0 + $rowpitch * $k}]
    device sg13_lv_nmos $name $xrow($name) $yrow(n) w 2 l 8 nf 1 guard 1
}

# Sources and dummies to the guard rings
# The ring sides lie 4.62 to 4.78 um from the channel centre.
proc tie {x y side half} {
    set sign [expr {$side eq "s" ? 1 : -1}]
    wire metal1 [expr {$x + $sign * 4.04}] [expr {$y - $half}] \
                [expr {$x + $sign * 4.78}] [expr {$y + $half}]
}

proc tiegate {x y gate ring} {
    wire metal1 [expr {$x - 0.2}] [expr {$y + $gate}] [expr {$x + 0.2}] [expr {$y + $ring + 0.1}]
    wire metal1 [expr {$x - 0.2}] [expr {$y - $ring - 0.1}] [expr {$x + 0.2}] [expr {$y - $gate}]
}

foreach name $sources {
    tie $xrow($name) $yrow(p) s 1.0
}
foreach name $sinks {
    tie $xrow($name) $yrow(n) s 0.75
}
foreach name {DP0 DP1} {
    tie $xrow($name) $yrow(p) d 1.0
    tiegate $xrow($name) $yrow(p) 2.22 2.51
}
foreach name {DN0 DN1} {
    tie $xrow($name) $yrow(n) d 0.75
    tiegate $xrow($name) $yrow(n) 1.22 1.51
}

# Rails over the rings
set rowleft  [expr {$xrow0 - 4.85}]
set rowright [expr {$xrow0 + 4 * $rowpitch + 4.85}]
wire metal1 $rowleft [expr {$yrow(p) + 2.51}] [expr {$xlink + 0.2}] [expr {$yrow(p) + 2.74}]
wire metal1 $rowleft [expr {$yrow(p) - 2.74}] $rowright             [expr {$yrow(p) - 2.51}]
wire metal1 $rowleft [expr {$yrow(n) + 1.51}] $rowright             [expr {$yrow(n) + 1.74}]
wire metal1 $rowleft [expr {$yrow(n) - 1.74}] [expr {$xvss + 0.2}]  [expr {$yrow(n) - 1.51}]

# One well for the source row
wire nwell [expr {$rowleft - 0.31}] [expr {$yrow(p) - 3.05}] [expr {$rowright + 0.31}] [expr {$yrow(p) + 3.05}]

# Gate lines
set ypgate [expr {$yrow(p) + 2.22}]
set yngate [expr {$yrow(n) + 1.22}]
hwire metal3 $ypgate 0.45 $xrow(MSRC2)
hwire metal3 $yngate 0.45 $xrow(MSNK2)
foreach name {MSRC1 MSRCP MSRC2} {
    via 2 3 $xrow($name) $ypgate
}
foreach name {MSNK1 MSNKP MSNK2} {
    via 2 3 $xrow($name) $yngate
}

# x, v1 and ry from the array
proc drop {i y} {
    global ydrop head
    vwire metal2 [xstrip $i] $head $ydrop
    via 2 4 [xstrip $i] $ydrop
    vwire metal4 [xstrip $i] $ydrop $y
    via 3 4 [xstrip $i] $y
}

proc drain {name} {
    lindex [pinat $name/D] 0
}

set strip(x)  [lindex $chain(r) 0]
set strip(ry) [lindex $chain(r) end]
set strip(v1) [lindex $chain(p) 0]
set yx        [expr {$yrow(p) - 1.0}]
set yv1       [expr {$yrow(p) + 0.6}]
set yy        [expr {$yrow(n) - 0.5}]
set yry       [expr {$yy + 1.2}]

drop $strip(x) $yx
hwire metal3 $yx [xstrip $strip(x)] [drain MSRC2]
via 2 3 [drain MSRC1] $yx
via 2 3 [drain MSRC2] $yx

drop $strip(v1) $yv1
hwire metal3 $yv1 [xstrip $strip(v1)] [drain MSRCP]
via 2 3 [drain MSRCP] $yv1

drop $strip(ry) $yry
via 2 3 [drain MSNK1] $yy
via 2 3 [drain MSNK2] $yy

# bforce from MSNKP
set xsink [drain MSNKP]
via 3 4 $xsink $bottom(bforce)
vwire metal4 $xsink $bottom(bforce) [expr {$yrow(n) + 0.5}]
via 2 4 $xsink [expr {$yrow(n) + 0.5}]

# -----------------------------------------------------------------------------
# Trim switches
# -----------------------------------------------------------------------------

foreach n {3 2 1} {
    device sg13_lv_nmos MSW$n $xswitch($n) $yswitch w 8 l 0.4 nf 1 guard 1
}
device sg13_lv_nmos MSW0 $xswitch(0) [expr {$yswitch + 4.0}] w 16 l 0.4 nf 1 guard 1

# Bottom gate pads stretched past the ring to the Metal2 minimum area
foreach n {3 2 1 0} {
    set ybottom [expr {2 * [lindex [pinat MSW$n/D] 1] - [lindex [pinat MSW$n/G] 1]}]
    vwire metal2 $xswitch($n) $ybottom 1.0 0.26
}

# Segment ends to drains and sources
foreach net {tap3 tap2 tap1 tap0 bt} \
        pins {{MSW3/D} {MSW3/S MSW2/D} {MSW2/S MSW1/D} {MSW1/S MSW0/D} {MSW0/S}} {
    set xend $trunk($net)
    foreach pin $pins {
        set xpin [lindex [pinat $pin] 0]
        via 2 3 $xpin $track($net)
        set xend [expr {max($xend, $xpin)}]
    }
    hwire metal3 $track($net) $trunk($net) $xend
}

# Rings to vss
foreach {left right} {3 2 2 1} {
    wire metal1 [expr {$xswitch($left) + 0.9}] 1.85 [expr {$xswitch($right) - 0.9}] 2.15
}
wire metal1 [expr {$xswitch(1) + 0.9}] 1.85 [expr {$xswitch(0) - 0.9}] 2.15
vwire metal1 $xvss [expr {$yrow(n) - 1.62}] [expr {$yinv(0) + 1.3}] 0.4
via 1 3 $xvss $bottom(vss)

# -----------------------------------------------------------------------------
# Trim inverters
# -----------------------------------------------------------------------------
# MINn has no ring and no gate via, because at this size the generator puts
# its gate Metal2 0.12 um from the drain strip. The switch rings tie the
# substrate beside it.

foreach n {3 2 1 0} {
    set y $yinv($n)
    device sg13_lv_pmos MIP$n $xinv(p) $y w 1 l 0.13 nf 1 guard 1
    device sg13_lv_nmos MIN$n $xinv(n) $y w 0.5 l 0.13 nf 1 guard 0 botc 0 viagate 0

    # trimb to the switch gate
    vwire metal2 $xswitch($n) [lindex [pinat MSW$n/G] 1] $y 0.26
    via 2 3 $xswitch($n) $y
    via 2 3 [drain MIP$n] $y 0.3 0.4
    via 2 3 [drain MIN$n] $y 0.3 0.5
    hwire metal3 $y [expr {min($xswitch($n), [drain MIP$n])}] [expr {max($xswitch($n), [drain MIN$n])}]

    # trim pin to both gates
    set ytrim [expr {$y + 1.6}]
    set ygate [lindex [pinat MIP$n/G] 1]
    vwire metal2 $xinv(p) $ygate $ytrim 0.2
    via 2 3 $xinv(p) $ytrim
    wire metal1 [expr {$xinv(n) - 0.13}] [lindex [pinat MIN$n/G] 1] [expr {$xinv(n) + 0.13}] $ytrim
    via 1 3 $xinv(n) $ytrim
    hwire metal3 $ytrim $xinv(p) $xport

    # Sources and ring to the rails
    wire metal1 [expr {$xinv(p) + 0.125}] [expr {$y - 0.2}] [expr {$xinv(p) + 0.845}] [expr {$y + 0.2}]
    wire metal1 $xvdd [expr {$y - 0.2}] [expr {$xinv(p) - 0.7}] [expr {$y + 0.2}]
    wire metal1 [expr {$xinv(n) + 0.105}] [expr {$y - 0.15}] $xvss [expr {$y + 0.15}]

    # MIPn bottom gate pad and MINn source strip are under the Metal2 minimum area
    vwire metal2 $xinv(p) [expr {2 * $y - $ygate}] [expr {$y - 1.4}] 0.2
    set xsource [lindex [pinat MIN$n/S] 0]
    wire metal2 [expr {$xsource - 0.1}] [expr {$y - 0.5}] [expr {$xsource + 0.1}] [expr {$y + 0.3}]
}

wire nwell [expr {$xinv(p) - 1.225}] [expr {$yinv(3) - 1.36}] [expr {$xinv(p) + 1.225}] [expr {$yinv(0) + 1.55}]

# vdd rail and its link to the source row
set ylink [expr {$yrow(p) + 2.625}]
vwire metal1 $xvdd [expr {$yinv(3) - 1.0}] [expr {$yvddtop + 0.2}] 0.4
via   1 5    $xvdd  $yvddtop
via   1 5    $xlink $ylink
vwire metal5 $xvdd  $yvddtop $ylink 0.4
hwire metal5 $ylink $xlink   $xvdd  0.4

# -----------------------------------------------------------------------------
# Safe state
# -----------------------------------------------------------------------------
# MSWR1, MSWT and MSWR2 are one unit drawn alike, the twin between the pair on
# their centroid. Their rings and MCY's sit on the vss rail, and MCX stands
# over the twin.

set yseries [expr {$yy + 0.6}]
set yclamp  [expr {$yy - 0.15}]

foreach name {MSWR1 MSWT MSWR2} {
    device sg13_lv_nmos $name $xsafe($name) $yseries w 2 l 0.4 nf 1 guard 1
}

# The generator's drain and source vias on a 0.5 um channel come 0.19 um from
# the gate pads (M2.b), so the clamps are drawn without them.
device sg13_lv_nmos MCY $xsafe(MCY) $yclamp w 0.5 l 0.4 nf 1 guard 1 viasrc 0 viadrn 0
device sg13_lv_pmos MCX $xsafe(MCX) $yx     w 0.5 l 0.4 nf 1 guard 1 viasrc 0 viadrn 0

# Bottom gate pads stretched to the Metal2 minimum area
foreach name {MSWR1 MSWT MSWR2 MCY MCX} {
    lassign [pinat $name/G] xgate ygate
    set ybottom [expr {2 * [lindex [pinat $name/D] 1] - $ygate}]
    vwire metal2 $xgate $ybottom [expr {$ybottom - 0.3}] 0.26
}

# y and ry
hwire metal3 $yy [drain MSNK1] [xpin MSWR2/S]
hwire metal3 $yry [xstrip $strip(ry)] $xport
foreach name {MSWR1 MSWR2} {
    via 2 3 [xpin $name/S] $yy
    via 2 3 [xpin $name/D] $yry
}

# Clamp drains out past their rings on Metal2
# The Via1 is flat, 0.2 um high, to stay 0.21 um from the gate pads.
proc outlet {name} {
    lassign [pinat $name/D] xd yd
    set xout [expr {$xd - 1.4}]
    via  1 2 $xd $yd 0.29 0.2
    wire metal2 $xout [expr {$yd - 0.1}] $xd [expr {$yd + 0.1}]
    via  2 3 $xout $yd
    return $xout
}

outlet MCY
hwire metal3 $yx [drain MSRC2] [outlet MCX]

# Clamp sources to their rings
foreach name {MCY MCX} {
    lassign [pinat $name/S] xs ys
    wire metal1 [expr {$xs + 0.06}] [expr {$ys - 0.15}] [expr {$xs + 0.5}] [expr {$ys + 0.15}]
}

# MCX ring to the vdd link
set xring [expr {$xsafe(MCX) - 1.29}]
wire  metal1 [expr {$xring - 0.2}] [expr {$yx - 0.2}] [expr {$xring + 0.4}] [expr {$ylink + 0.2}]
via   1 5    $xring $ylink

# bt down to the twin's drain
# Its vias sit on the channel centre, between the y and ry tracks that pass
# over it.
set xbt [xpin MSWT/D]
vwire metal4 $trunk(bt) $track(bt) $ybtjog
hwire metal4 $ybtjog $trunk(bt) $xbt
vwire metal4 $xbt $ybtjog $yseries
via   2 4    $xbt $yseries

# bforce down to the twin's source
set xbforce [xpin MSWT/S]
hwire metal3 $bottom(bforce) $xsink $xbforce
via   3 4    $xbforce $bottom(bforce)
vwire metal4 $xbforce $bottom(bforce) $yseries
via   2 4    $xbforce $yseries

# Twin gate to the MCX ring
set xgate [xpin MSWT/G]
vwire metal2 $xgate [lindex [pinat MSWT/G] 1] $ytwingate 0.26
via   1 2    $xgate $ytwingate
wire  metal1 [expr {$xgate - 0.2}] [expr {$ytwingate - 0.2}] [expr {$xgate + 0.2}] [expr {$yx - 0.8}]

# on and off
foreach name {MSWR1 MCX MSWR2} {
    vwire metal2 $xsafe($name) [lindex [pinat $name/G] 1] $yon 0.26
    via   2 3    $xsafe($name) $yon
}
hwire metal3 $yon $xsafe(MSWR1) $xport
vwire metal2 $xsafe(MCY) [lindex [pinat MCY/G] 1] $yoff 0.26
via   2 3    $xsafe(MCY) $yoff
hwire metal3 $yoff $xsafe(MCY) $xport

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

proc patch {name x y} {
    pin $name metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

pin   vdd    metal1 $rowleft [expr {$yrow(p) + 2.51}] [expr {$rowleft + 0.6}] [expr {$yrow(p) + 2.74}]
pin   vss    metal1 $rowleft [expr {$yrow(n) - 1.74}] [expr {$rowleft + 0.6}] [expr {$yrow(n) - 1.51}]
patch x      [expr {[xstrip $strip(x)] + 0.7}]  $yx
patch y      [expr {[xstrip $strip(ry)] - 0.7}] $yy
patch v1     [expr {[xstrip $strip(v1)] + 0.7}] $yv1
patch bforce [expr {$xsink + 0.7}]              $bottom(bforce)
patch ngate  0.6                                $yngate
patch pgate  0.6                                $ypgate
foreach n {0 1 2 3} {
    patch trim$n [expr {$xport - 0.15}] [expr {$yinv($n) + 1.6}]
}
foreach net {ry on off} y [list $yry $yon $yoff] {
    patch $net [expr {$xport - 0.15}] $y
}

finish isebuf_battery
