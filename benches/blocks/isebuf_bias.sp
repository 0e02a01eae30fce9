isebuf_bias block bench
* -----------------------------------------------------------------------------
* isebuf_bias.sp    bias current copied into pbias
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_bias.spice

.param ibias = 10e-6
.param vtail = 0.75

* -----------------------------------------------------------------------------
* Supply and bias current
* -----------------------------------------------------------------------------
vdd   vdd   0      {vdd}
vss   vss   0      0
ib    0     ibias  {ibias}
rib   ibias 0      10meg

* Clamps held off
ron   on    vdd    1k
renb  enb   vss    1k

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
xbias vdd   vss    ibias  nbias  pbias  enb    on     isebuf_bias

* -----------------------------------------------------------------------------
* Next stage
* -----------------------------------------------------------------------------
* One tail unit of the input stage, its drain held where the tail sits with
* the inputs at 0.25 V.
xmt   tail  pbias  vdd    vdd    sg13_lv_pmos w=20u l=2u ng=1 m=1
vtail tail  0      {vtail}

.control
set num_threads=1

op
let icopy_ua   = 1e6 * i(vtail)
let rb_drop_mv = 1e3 * (v(ibias) - v(nbias))

* Figures
echo
echo Figures
print icopy_ua rb_drop_mv
.endc
.end
