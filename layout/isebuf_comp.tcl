# -----------------------------------------------------------------------------
# isebuf_comp.tcl    Miller and battery capacitors with Rz
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

load isebuf_comp

# Devices
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim Cb w 42 l 42 wmax 50 lmax 50

box values 45.4 17.57 45.4 17.57
magic::gencell sg13g2::rppd Rz w 1 l 7.2 guard 0 bar 0

box values 50.5 2.0 50.5 2.0
magic::gencell sg13g2::cap_cmim Cc w 38 l 38 wmax 50 lmax 50

# y from the Rz top head to the Cb bottom plate
# The stack stays 0.9 um clear of the MIM, because Magic's deck wants 0.81 um
# between Via4 and a MIM (MIM.i).
lassign [terminal Rz/R1] rx ry
wire  metal1 43.5 [expr {$ry - 0.25}] $rx  [expr {$ry + 0.25}]
wire  metal5 42.8 [expr {$ry - 0.6}]  44.7 [expr {$ry + 0.6}]
stack 1 5    43.5 [expr {$ry - 0.6}]  44.7 [expr {$ry + 0.6}]

# ncz from the Rz bottom head to the Cc top plate
lassign [terminal Rz/R2] rx ry
wire  metal1 $rx  [expr {$ry - 0.25}] 47.5 [expr {$ry + 0.25}]
stack 1 6    47.5 [expr {$ry - 1.0}]  49.5 [expr {$ry + 1.0}]
wire  metal6 47.5 [expr {$ry - 1.32}] 52.0 [expr {$ry + 1.32}]

# Substrate tie for the rppd body
box values 45.2 15.0 46.6 15.36
sg13g2::subconn_draw

# Ports
pin x   metal6 0.8  20.6 2.8  22.6
pin y   metal1 44.7 25.2 45.2 25.7
pin out metal5 89.1 20.6 89.7 22.6
pin vss metal1 45.2 15.0 46.6 15.36

finish isebuf_comp
