* -----------------------------------------------------------------------------
* fixture.spice    supplies, bias, enable, trim pins and load
* -----------------------------------------------------------------------------

.param code=8 ripple=0 enable=1 toggle_at=1
.include trimcode.spice

* supplies
vdd    vdd   0  dc {vdd} ac {ripple}
vddo   vddo  0  dc {vdd} ac {ripple}
vsso   vsso  0  0

* bias current from its own source
ib     0     ibias  {ibias}
rib    ibias 0      10meg

* enable through 1 kohm
* High, or low with enable=0. At toggle_at it changes level in 1 ns.
ven    ten   0  pwl(0 {vdd*enable} {toggle_at} {vdd*enable} {toggle_at + 1n} {vdd*(1 - enable)})
ren    ten   en  1k

* trim code through 1 kohm
vt0    t0    0  {vdd*(code - 2*floor(code/2))}
vt1    t1    0  {vdd*(floor(code/2) - 2*floor(code/4))}
vt2    t2    0  {vdd*(floor(code/4) - 2*floor(code/8))}
vt3    t3    0  {vdd*floor(code/8)}
rt0    t0    trim0  1k
rt1    t1    trim1  1k
rt2    t2    trim2  1k
rt3    t3    trim3  1k

* load
rl     out   vl  {rload}
cl     out   vl  {cload}
vl     vl    0   {vload}
