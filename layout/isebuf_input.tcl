# -----------------------------------------------------------------------------
# isebuf_input.tcl    folded-cascode input stage with its biases
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

load isebuf_input

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Rows from the bottom: the Rp and Rv strips, two nMOS rows holding the fold
# sinks with Mcn and the cascodes beside them, the pMOS load beside the other
# half of Mcn, then the pair between the tail units. Channels under each row
# hold its source and drain tracks, plus the gate tracks of the row below.
# Substrate tie strips run under the lower nMOS row and under the upper half
# of Mcn.

set gap      0.62
set left     3.0
set right    [expr {$left + 5 * [span $pmos 1 2] + 2 * [span $pmos 1 1] \
                    + 2 * [span $pmos 2 1] + 3 * [span $pmos 4 1]}]
set xcap     [expr {$left + 3 * [span $nmos 2 2] + [span $nmos 4 2] + 4 * $gap}]
set xcascode [expr {$right - 2 * [span $nmos 1 1] - 2 * [span $nmos 2 1] \
                    - [span $nmos 4 1] - 4 * $gap}]

set yres  0.0
set ytie  7.6
tracks [expr {$ytie + 1.0}] {vss_a f1_a fold_a pcas_a psw_a}
set yn2   [expr {$level(psw_a) + 0.3}]
tracks [expr {$yn2 + [crest $nmos 10] + 0.8}] {nsg_b ncas_b on_b vss_b f1_b fold_b gp_b y_b}
set yn1   [expr {$level(y_b) + 0.3}]
tracks [expr {$yn1 + [crest $nmos 10] + 0.8}] {nsg_c ncas_c}
set ytie2 [expr {$level(ncas_c) + 0.55}]
tracks [expr {$ytie2 + 0.95}] {vdd_c p1_c p2_c gp_c y_c pr_c pcas_c}
set yload [expr {$level(pcas_c) + 0.75}]
tracks [expr {$yload + [crest $pmos 10] + 0.8}] {gp_d pcas_d on ncas_d tail f1_d fold_d vdd}
set yp    [expr {$level(vdd) + 0.75}]
track inp    [expr {$yp + [crest $pmos 10] + 0.8}]
track inn    [expr {$level(inp) + $pitch}]
track pbias  [expr {max($level(inp) + 2 * $pitch, $yp + [crest $pmos 20] + 0.8)}]
set ywell [expr {$level(pbias) + 0.9}]

# Metal4 columns
set xcolumn(vss)  1.0
set xcolumn(vdd)  2.0
set xcolumn(pr)   2.7
set xcolumn(pcas) 26.9
set xcolumn(gp)   27.9
set xcolumn(f1)   28.9
set xcolumn(fold) 29.9
set xcolumn(on)   45.0
set xcolumn(y)    [expr {$right + 0.8}]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Tail units and Mvb around the pair, pair interleaved ABBA with dummies
# The tail units and their copy Mvb keep their single 20 um finger, because
# the model's narrow width shift moves a split finger's current by more than
# 10 %.
set x [row $pmos $left $yp 20 2 0 {{Mt1 1} {Mt2 1}}]
set x [row $pmos $x $yp 10 1 0 {
    {Dp1 1} {Mi1a 2} {Mi2a 4} {Mi1b 4} {Mi2b 4} {Mi1c 2} {Dp2 1}}]
row $pmos $x $yp 20 2 0 {{Mt3 1} {Mt4 1} {Mvb 1}}

# Load and cascodes, each pair interleaved, pcas diode, clamp and half of Mcn
set x [row $pmos $left $yload 5 1 0 {{Mp1a 1} {Mp2 2} {Mp1b 1}}]
set x [row $pmos $x $yload 5 0.5 0 {{Mq1a 1} {Mq2 2} {Mq1b 1}}]
set x [place $pmos Mpd $x $yload 5 1 1]
set xload [place $pmos MCQ $x $yload 1 0.4 1]
place $nmos Mcna $xcap $yload 10 10 2

# Fold sinks in two rows, each interleaved, with Mfd, Mps and MSP at the ends
# The rows mirror each other, so Mf1 and Mf2 share one centroid.
row $nmos $left $yn1 10 2 $gap {{Mfd 2} {Mf1a 2} {Mf2a 4} {Mf1b 2}}
row $nmos $left $yn2 10 2 $gap {{Mps 2} {Mf2b 2} {Mf1c 4} {Mf2c 2}}
place $nmos MSP [expr {$left - $gap - [span $nmos 1 0.4]}] $yn2 1 0.4 1

# Cascodes interleaved with dummies, lower half of Mcn under them
row $nmos $xcascode $yn1 7.5 0.5 $gap {{Dn1 1} {Mn1a 2} {Mn2 4} {Mn1b 2} {Dn2 1}}
place $nmos Mcnb $xcap $yn2 10 10 2

# The Metal2 strips of a 1 um finger stop short of the line that the row's
# links start from, so the links of the two switches start 0.3 um higher.
foreach name {MCQ MSP} {
    dict set device($name) bottom [expr {[dict get $device($name) bottom] + 0.3}]
}

# Rp and Rv, two strips each
foreach {name k length} {Rp1 0 45  Rp2 1 45  Rv1 2 38  Rv2 3 38} {
    turned_resistor $name [expr {$left + 0.5}] [expr {$yres + 2.0 * $k}] $length
}

# -----------------------------------------------------------------------------
# Wells and ties
# -----------------------------------------------------------------------------

set ybase [expr {$level(vdd) - 0.15}]
tied_well $left $right $ybase $ywell 2.0 1.5
box values [expr {$left - 2.0}] [expr {$yload - 0.5}] [expr {$xload + 0.3}] $ybase
paint nwell

set xtie1 [expr {$left - 2.3}]
set xtie2 [expr {$right + 1.1}]
subtap $xtie1 $ytie  $xtie2 [expr {$ytie + 0.3}]
subtap $xtie1 $ytie2 $xtie2 [expr {$ytie2 + 0.3}]

# -----------------------------------------------------------------------------
# Device wiring
# -----------------------------------------------------------------------------

# Every gate up, even strips to the drain track and odd ones to the source
proc hookup {name gate drain source} {
    global device
    set strips [llength [dict get $device($name) strips]]
    for {set k 0} {$k < $strips - 1} {incr k} {
        rise $name $k $gate
    }
    for {set k 0} {$k < $strips} {incr k} {
        drop $name $k [expr {$k % 2 ? $source : $drain}]
    }
}

# Pair, tail and Mvb
foreach {name gate drain source} {
    Mt1  pbias tail   vdd   Mt2  pbias tail   vdd   Mt3  pbias tail   vdd
    Mt4  pbias tail   vdd   Mvb  pbias ncas_d vdd
    Mi1a inn   f1_d   tail  Mi2a inp   fold_d tail  Mi1b inn   f1_d   tail
    Mi2b inp   fold_d tail  Mi1c inn   f1_d   tail
} {
    hookup $name $gate $drain $source
}

# Load, cascode bias and clamp
foreach {name gate drain source} {
    Mp1a gp_d   p1_c   vdd_c  Mp2  gp_d   p2_c   vdd_c  Mp1b gp_d   p1_c   vdd_c
    Mq1a pcas_d gp_c   p1_c   Mq2  pcas_d y_c    p2_c   Mq1b pcas_d gp_c   p1_c
    Mpd  pcas_d pcas_c pr_c   MCQ  on     pcas_c vdd_c
} {
    hookup $name $gate $drain $source
}

# Fold sinks, cascodes and the Mps switch
foreach {name gate drain source} {
    Mfd  nsg_c  nsg_b  vss_b  Mf1a nsg_c  f1_b   vss_b  Mf2a nsg_c  fold_b vss_b
    Mf1b nsg_c  f1_b   vss_b  Mps  nsg_b  psw_a  vss_a  MSP  on_b   pcas_a psw_a
    Mf2b nsg_b  fold_a vss_a  Mf1c nsg_b  f1_a   vss_a  Mf2c nsg_b  fold_a vss_a
    Mn1a ncas_c gp_b   f1_b   Mn2  ncas_c y_b    fold_b Mn1b ncas_c gp_b   f1_b
    Mcnb ncas_b vss_a  vss_a
} {
    hookup $name $gate $drain $source
}

# Upper half of Mcn, its sources and drains down to the tie strip on Metal1
foreach k {0 1} {
    rise Mcna $k ncas_d
}
foreach x [dict get $device(Mcna) strips] {
    wire metal1 [expr {$x - 0.15}] [expr {$ytie2 + 0.1}] \
                [expr {$x + 0.15}] [expr {[dict get $device(Mcna) bottom] + 0.3}]
}

# Dummies
foreach {name net} {Dp1 vdd  Dp2 vdd  Dn1 vss_b  Dn2 vss_b} {
    short $name
    drop $name 0 $net
}

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

# Series links, Rp on the right heads and Rv on the left
foreach {lower upper end} {Rp1 Rp2 R1  Rv1 Rv2 R2} {
    lassign [spot $lower/$end] x y1
    lassign [spot $upper/$end] x y2
    wire metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Free ends out on Metal1 to a via stack
proc outlet {label x} {
    lassign [spot $label] xh yh
    wire metal1 [expr {min($x, $xh) - 0.2}] [expr {$yh - 0.15}] \
                [expr {max($x, $xh) + 0.2}] [expr {$yh + 0.15}]
    via 1 4 $x $yh
    return $yh
}

lassign [spot Rv1/R1] xh
set xcolumn(ncas) [expr {$xh + 1.0}]
set xcolumn(nsg)  [expr {$xh + 1.7}]
set yend(vdd)  [outlet Rp1/R2 $xcolumn(vdd)]
set yend(pr)   [outlet Rp2/R2 $xcolumn(pr)]
set yend(ncas) [outlet Rv1/R1 $xcolumn(ncas)]
set yend(nsg)  [outlet Rv2/R1 $xcolumn(nsg)]

# -----------------------------------------------------------------------------
# Columns between channels
# -----------------------------------------------------------------------------

column $xcolumn(vss)  {vss_a vss_b}
column $xcolumn(vdd)  {vdd_c vdd}
column $xcolumn(pr)   {pr_c}
column $xcolumn(pcas) {pcas_a pcas_c pcas_d}
column $xcolumn(gp)   {gp_b gp_c gp_d}
column $xcolumn(f1)   {f1_a f1_b f1_d}
column $xcolumn(fold) {fold_a fold_b fold_d}
column $xcolumn(ncas) {ncas_b ncas_c ncas_d}
column $xcolumn(nsg)  {nsg_b nsg_c}
column $xcolumn(y)    {y_b y_c}
column $xcolumn(on)   {on_b on}

foreach net {pr ncas nsg} track {pr_c ncas_b nsg_b} {
    vwire metal4 $xcolumn($net) $yend($net) $level($track)
}
set x $xcolumn(on)
wire metal4 [expr {$x - 0.15}] $level(on) [expr {$x + 0.15}] [expr {$ywell + 0.8}]

# Port ends at the cell edges
foreach net {inp inn pbias} {
    hit $net [expr {$left - 1.5}]
}
hit y_c    [expr {$right + 1.5}]

flush

# Ties up to Metal4
set x $xcolumn(vss)
lift $x $ytie  [expr {$ytie + 0.3}]
lift $x $ytie2 [expr {$ytie2 + 0.3}]
wire metal4 [expr {$x - 0.15}] $ytie [expr {$x + 0.15}] [expr {$ytie2 + 0.3}]
set x $xcolumn(vdd)
lift $x $ywell [expr {$ywell + 0.3}]
lift $x $ybase [expr {$ybase + 0.3}]
wire metal4 [expr {$x - 0.15}] $yend(vdd) [expr {$x + 0.15}] [expr {$ywell + 0.3}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach net {inp inn pbias} {
    set y $level($net)
    pin $net metal3 [expr {$left - 1.75}] [expr {$y - 0.15}] \
                    [expr {$left - 1.25}] [expr {$y + 0.15}]
}
foreach net {y} track {y_c} {
    set y $level($track)
    pin $net metal3 [expr {$right + 1.25}] [expr {$y - 0.15}] \
                    [expr {$right + 1.75}] [expr {$y + 0.15}]
}
set y [expr {$ywell + 0.4}]
pin on metal4 [expr {$xcolumn(on) - 0.15}] $y [expr {$xcolumn(on) + 0.15}] [expr {$y + 0.4}]
pin vdd metal1 [expr {$right + 0.5}] $ywell [expr {$right + 1.5}] [expr {$ywell + 0.3}]
pin vss metal1 [expr {$xtie2 - 1.0}] $ytie  $xtie2 [expr {$ytie + 0.3}]

finish isebuf_input
