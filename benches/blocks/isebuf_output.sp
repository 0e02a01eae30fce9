isebuf_output block bench
* -----------------------------------------------------------------------------
* isebuf_output.sp    replica ratio of the output pair, loaded
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_output.spice
.lib cornerMOSlv.lib mos_tt

.param vdd   = 1.2
.param vload = 0.25
.param rload = 10e3
.param cload = 5e-12
.param ibias = 10e-6

* -----------------------------------------------------------------------------
* Supplies and replica currents
* -----------------------------------------------------------------------------
* x is shorted to v1 and y to v2, so the pair copies the two diodes.
vddo  vddo  0     {vdd}
vdd   vdd   0     {vdd}
vsso  vsso  0     0
vss   vss   0     0
i1    v1    0     {ibias}
i2    0     v2    {ibias}

* -----------------------------------------------------------------------------
* Block under test and load
* -----------------------------------------------------------------------------
xout  vddo  vsso  vss  v1  v2  out  vdd  v1  v2  isebuf_output
vl    vl    0     {vload}
rl    out   vl    {rload}
cl    out   vl    {cload}

.control
set num_threads=1
op
let ratio = i(vddo)/i(vdd)
echo
echo Figures
print ratio
.endc
.end
