* -----------------------------------------------------------------------------
* buffer.spice    two-level netlist for the headroom device walk
* -----------------------------------------------------------------------------

.subckt core vdd vss inp out
+ bias
xleg vdd vss inp out bias leg
XRb bias vss vss rppd w=1u l=10u m=1 b=0
.ends core

.subckt leg vdd vss in out fold
XMp out in vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMn out fold vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMd fold fold vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMt Tail in vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends leg

.subckt top vdd vss inp out
xcore vdd vss inp out out core
.ends top
