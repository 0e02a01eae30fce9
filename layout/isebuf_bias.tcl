# -----------------------------------------------------------------------------
# isebuf_bias.tcl    cascoded bias mirror and pbias diode
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

load isebuf_bias

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Rb runs along the bottom. Above it are the Mb and Mcb rows, each a matched
# pair between dummies, with the Mb3 diode in its own well beside them.
# Mb3 keeps its single 20 um finger, because the model's narrow width shift
# moves a split finger's current by more than 10 %. The Mnc clamp sits left
# of the Mcb row, over the nbias track, and Mpc shares the Mb3 well.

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
set ytop   [expr {$ywell + 0.8}]
track enb     [expr {$ytop - 0.25}]
track on      [expr {$ytop - 0.25}]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

row $nmos $xleft $ymb 5 2 $gap {{Db1 1} {Mb1 1} {Mb2 1} {Db2 1}}

set xmcb [expr {$centre - $cascodespan / 2.0}]
row $nmos $xmcb $ymcb 5 1 $gap {{Dcb1 1} {Mcb1 1} {Mcb2 1} {Dcb2 1}}

set xend [row $pmos $xdiode $ymb 20 2 0 {{Mb3 1}}]

# Safe-state clamps
place $nmos Mnc [expr {$xleft - 5.0}] $ymcb 1 0.4 1
set xwell [row $pmos [expr {$xend + 3.0}] $ymb 1 0.4 0 {{Mpc 1}}]

# On a 1 um finger the strip's Metal2 starts higher than on the wide units,
# so the drops start 0.12 um up, or they stop 5 nm short of it.
foreach name {Mnc Mpc} {
    dict set device($name) bottom [expr {[dict get $device($name) bottom] + 0.12}]
}

# Rb is turned so that R2 is on the left
turned_resistor Rb 1.0 $yres 76

# -----------------------------------------------------------------------------
# Wells and ties
# -----------------------------------------------------------------------------

set ybase [expr {$level(vdd) - 0.15}]
tied_well $xdiode $xwell $ybase $ywell 1.5 1.0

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
# Clamps
# -----------------------------------------------------------------------------
# Each gate rises to a pin on the top edge. The pin sits 1 um right of the
# gate's Via2, because metal painted over a via would replace it.

rise Mnc 0 enb
drop Mnc 0 nbias
drop Mnc 1 vss_c

rise Mpc 0 on
drop Mpc 0 pbias_d
drop Mpc 1 vdd

foreach {net name} {enb Mnc  on Mpc} {
    hit $net [expr {[lindex [dict get $device($name) gates] 0] + 1.0}]
}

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
foreach {net name} {enb Mnc  on Mpc} {
    set x [expr {[lindex [dict get $device($name) gates] 0] + 1.0}]
    pin $net metal3 [expr {$x - 0.25}] [expr {$ytop - 0.5}] [expr {$x + 0.25}] $ytop
}

finish isebuf_bias
