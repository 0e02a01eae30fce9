isebuf_open block bench
* -----------------------------------------------------------------------------
* isebuf_open.sp    replica loop gain at node B in the follower
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_open.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd   = 1.2
.param code  = 8
.param ibias = 10e-6
.param vload = 0.25
.param rload = 10e3
.param cload = 5e-12

* -----------------------------------------------------------------------------
* Supplies, bias, enable and trim code
* -----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vddo   vddo   0      {vdd}
vsso   vsso   0      0
ib     0      ibias  {ibias}
rib    ibias  0      10meg

ven    ten    0      {vdd}
ren    ten    en     1k
vt0    t0     0      {vdd*(code - 2*floor(code/2))}
vt1    t1     0      {vdd*(floor(code/2) - 2*floor(code/4))}
vt2    t2     0      {vdd*(floor(code/4) - 2*floor(code/8))}
vt3    t3     0      {vdd*floor(code/8)}
rt0    t0     trim0  1k
rt1    t1     trim1  1k
rt2    t2     trim2  1k
rt3    t3     trim3  1k

* -----------------------------------------------------------------------------
* Block under test, follower into the load
* -----------------------------------------------------------------------------
vin    in     0      {vload}
rin    in     inp    1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en bforce bsense
+      isebuf_open
rl     out    vl     {rload}
cl     out    vl     {cload}
vl     vl     0      {vload}

* Loop break, bforce driven and bsense sensed
vinj   brk    bforce dc 0 ac 1
vsense brk    bsense dc 0
iinj   0      brk    dc 0 ac 0

.control
set num_threads=1

* Voltage injection
ac dec 50 1 1g
let tv = -v(bforce)/v(brk)

* Current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 1g
let ti = i(vinj)/i(vsense)

* Return ratio from both
let tv2      = ac1.tv
let loop     = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0

* Figures
let ugf_khz = ugf_hz/1e3
let pm_deg  = 180 + phase_deg
echo
echo Figures
print loop_gain_db ugf_khz pm_deg
.endc
.end
