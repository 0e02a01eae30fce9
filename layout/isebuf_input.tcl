# -----------------------------------------------------------------------------
# isebuf_input.tcl    input pair, tail and cascoded mirror
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

load isebuf_input

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Rows from the bottom: Ml mirror, Mc cascodes, then the pMOS row with the
# pair between the tail units. Channels under each row hold its source and
# drain tracks, plus the gate track of the row below.

set gap         0.62
set tailspan    [span $pmos 1 2]
set pairspan    [expr {8 * [span $pmos 2 1] + 2 * [span $pmos 1 1]}]
set cascodespan [expr {4 * [span $nmos 2 0.5] + 2 * [span $nmos 1 0.5] + 5 * $gap}]
set mirrorspan  [expr {4 * [span $nmos 2 1] + 2 * [span $nmos 1 1] + 5 * $gap}]
set left        3.0
set right       [expr {$left + 4 * $tailspan + $pairspan}]
set centre      [expr {$left + 2 * $tailspan + $pairspan / 2.0}]

set ytie   0.0
set yres   1.2
track vss_d 3.0
track s2_d  [expr {3.0 + $pitch}]
track s1_d  [expr {3.0 + 2 * $pitch}]
set yml    [expr {$level(s1_d) + 0.3}]
track g1    [expr {$yml + [crest $nmos 6] + 0.8}]
track vss_c [expr {$level(g1) + $pitch}]
track s2_c  [expr {$level(g1) + 2 * $pitch}]
track s1_c  [expr {$level(g1) + 3 * $pitch}]
track y_c   [expr {$level(g1) + 4 * $pitch}]
set ymc    [expr {$level(y_c) + 0.3}]
set ytie2  [expr {$ymc + [crest $nmos 8] + 0.6}]
track d1    [expr {$ytie2 + 0.9}]
track y_b   [expr {$level(d1) + $pitch}]
track tail  [expr {$level(d1) + 2 * $pitch}]
track vdd   [expr {$level(d1) + 3 * $pitch}]
set yp     [expr {$level(vdd) + 0.75}]
track inp   [expr {$yp + [crest $pmos 10] + 0.8}]
track inn   [expr {$level(inp) + $pitch}]
track pbias [expr {max($level(inp) + 2 * $pitch, $yp + [crest $pmos 20] + 0.8)}]
set ywell  [expr {$level(pbias) + 0.9}]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Tail units around the pair, pair interleaved ABBA with dummies
# The tail units keep their single 20 um finger, because the model's narrow
# width shift moves a split finger's current by more than 10 %.
set x [row $pmos $left $yp 20 2 0 {{Mt1 1} {Mt2 1}}]
set x [row $pmos $x $yp 10 1 0 {
    {Dp1 1} {Mi1a 2} {Mi2a 2} {Mi2b 2} {Mi1b 2}
    {Mi1c 2} {Mi2c 2} {Mi2d 2} {Mi1d 2} {Dp2 1}}]
row $pmos $x $yp 20 2 0 {{Mt3 1} {Mt4 1}}

set xmc [expr {$centre - $cascodespan / 2.0}]
row $nmos $xmc $ymc 8 0.5 $gap {
    {Dc1 1} {Mc1a 2} {Mc2a 2} {Mc2b 2} {Mc1b 2} {Dc2 1}}

set xml [expr {$centre - $mirrorspan / 2.0}]
row $nmos $xml $yml 6 1 $gap {
    {Dl1 1} {Ml1a 2} {Ml2a 2} {Ml2b 2} {Ml1b 2} {Dl2 1}}

# Rcas lies under the mirror, turned so that R2 is on the left
turned_resistor Rcas [expr {$centre - (27 + 0.86) / 2.0}] $yres 27

# -----------------------------------------------------------------------------
# Wells and ties
# -----------------------------------------------------------------------------

set ybase [expr {$level(vdd) - 0.15}]
tied_well $left $right $ybase $ywell 2.0 1.5

set xtie1 [expr {$centre - 15.5}]
set xtie2 [expr {$centre + 15.5}]
subtap $xtie1 $ytie  $xtie2 [expr {$ytie + 0.3}]
subtap [expr {$xml - 2.5}] $ytie2 [expr {$xml + $mirrorspan + 2.5}] [expr {$ytie2 + 0.3}]

# -----------------------------------------------------------------------------
# Pair and tail
# -----------------------------------------------------------------------------

foreach name {Mt1 Mt2 Mt3 Mt4} {
    rise $name 0 pbias
    drop $name 0 tail
    drop $name 1 vdd
}

foreach {name gate drain} {
    Mi1a inn d1  Mi2a inp y_b  Mi2b inp y_b  Mi1b inn d1
    Mi1c inn d1  Mi2c inp y_b  Mi2d inp y_b  Mi1d inn d1
} {
    rise $name 0 $gate
    rise $name 1 $gate
    drop $name 0 $drain
    drop $name 1 tail
    drop $name 2 $drain
}

foreach name {Dp1 Dp2} {
    short $name
    drop $name 0 vdd
}

# -----------------------------------------------------------------------------
# Cascodes and mirror
# -----------------------------------------------------------------------------

foreach {name drain source} {
    Mc1a g1 s1_c  Mc2a y_c s2_c  Mc2b y_c s2_c  Mc1b g1 s1_c
} {
    rise $name 0 d1
    rise $name 1 d1
    drop $name 0 $drain
    drop $name 1 $source
    drop $name 2 $drain
}

foreach {name drain} {Ml1a s1_d  Ml2a s2_d  Ml2b s2_d  Ml1b s1_d} {
    rise $name 0 g1
    rise $name 1 g1
    drop $name 0 $drain
    drop $name 1 vss_d
    drop $name 2 $drain
}

foreach {name net} {Dc1 vss_c  Dc2 vss_c  Dl1 vss_d  Dl2 vss_d} {
    short $name
    drop $name 0 $net
}

lassign [spot Rcas/R1] rx ry
link d1 $rx $ry
lassign [spot Rcas/R2] rx ry
link g1 $rx $ry

# -----------------------------------------------------------------------------
# Columns between channels
# -----------------------------------------------------------------------------

set xleft  [expr {$xml - 1.0}]
set xright [expr {$xml + $mirrorspan + 1.0}]
column [expr {$xleft - 1.0}]  {vss_d vss_c}
column $xleft                 {s1_d s1_c}
column $xright                {s2_d s2_c}
column [expr {$xright + 1.0}] {y_c y_b}
column [expr {$left - 1.0}]   {vdd}

# Port ends at the cell edges
foreach net {inp inn pbias} {
    hit $net [expr {$left - 1.5}]
}
hit y_b [expr {$right + 1.5}]

flush

# Ties up to Metal4
set x [expr {$xleft - 1.0}]
lift $x $ytie  [expr {$ytie + 0.3}]
lift $x $ytie2 [expr {$ytie2 + 0.3}]
wire metal4 [expr {$x - 0.15}] $ytie [expr {$x + 0.15}] [expr {$ytie2 + 0.3}]
set x [expr {$left - 1.0}]
lift $x $ywell [expr {$ywell + 0.3}]
lift $x $ybase [expr {$ybase + 0.3}]
wire metal4 [expr {$x - 0.15}] $ybase [expr {$x + 0.15}] [expr {$ywell + 0.3}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach net {inp inn pbias} {
    set y $level($net)
    pin $net metal3 [expr {$left - 1.75}] [expr {$y - 0.15}] \
                    [expr {$left - 1.25}] [expr {$y + 0.15}]
}
set y $level(y_b)
pin y metal3 [expr {$right + 1.25}] [expr {$y - 0.15}] \
             [expr {$right + 1.75}] [expr {$y + 0.15}]
pin vdd metal1 [expr {$right + 0.5}] $ywell [expr {$right + 1.5}] [expr {$ywell + 0.3}]
pin vss metal1 [expr {$xtie2 - 1.0}] $ytie  $xtie2 [expr {$ytie + 0.3}]

finish isebuf_input
