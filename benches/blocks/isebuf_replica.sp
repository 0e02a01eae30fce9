isebuf_replica block bench
* -----------------------------------------------------------------------------
* isebuf_replica.sp    replica loop regulation with a battery stand-in
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_replica.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd   = 1.2
.param ibias = 10e-6
.param vyq   = 0.33

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The bias is a copy of isebuf_bias in kit devices. Supply and reference
* ramp together over 1 us.
vdd    vdd   0     pwl(0 0 1u {vdd})
vss    vss   0     0
iref   vdd   ncas  pwl(0 0 1u {ibias})
xrb    ncas  nbias vss  rppd         w=1u  l=76u  m=1 b=0
xmcb1  nbias ncas  nb1  vss  sg13_lv_nmos w=5u  l=1u  ng=1 m=1
xmb1   nb1   nbias vss  vss  sg13_lv_nmos w=5u  l=2u  ng=1 m=1
xmcb2  pbias ncas  nb2  vss  sg13_lv_nmos w=5u  l=1u  ng=1 m=1
xmb2   nb2   nbias vss  vss  sg13_lv_nmos w=5u  l=2u  ng=1 m=1
xmb3   pbias pbias vdd  vdd  sg13_lv_pmos w=20u l=2u  ng=1 m=1

* Clamps held off
ron    on    vdd   1k
roff   off   vss   1k

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
xrep   vdd vss nbias pbias ncas v1 v2 b ngate pgate on off isebuf_replica

* -----------------------------------------------------------------------------
* Next stage
* -----------------------------------------------------------------------------
* M1 and M2 of the output pair, as kit devices
xm1    v1    v1    vdd  vdd  sg13_lv_pmos w=8u   l=0.4u ng=1 m=1
xm2    v2    v2    vss  vss  sg13_lv_nmos w=2.8u l=0.6u ng=1 m=1

* Battery stand-in
* R' is one rppd of about 400 kOhm. The main path from x to y only loads
* pgate and ngate, so y is held at its quiescent level.
xsrcp  v1    pgate vdd  vdd  sg13_lv_pmos w=4u l=8u ng=1 m=1
xrp    v1    b     vss  rppd         w=1u l=1536u m=1 b=0
xsnkp  b     ngate vss  vss  sg13_lv_nmos w=2u l=8u ng=1 m=1
xsrc1  x     pgate vdd  vdd  sg13_lv_pmos w=4u l=8u ng=1 m=1
xsrc2  x     pgate vdd  vdd  sg13_lv_pmos w=4u l=8u ng=1 m=1
xr     x     y     vss  rppd         w=1u l=768u  m=1 b=0
xsnk1  y     ngate vss  vss  sg13_lv_nmos w=2u l=8u ng=1 m=1
xsnk2  y     ngate vss  vss  sg13_lv_nmos w=2u l=8u ng=1 m=1
vy     y     0     {vyq}

.control
set num_threads=1
save v(v1) v(v2) v(b)
tran 20n 40u

* Regulation error at the end, after start-up
* The loop must bring node B to v2, so V(v1) - V(B) matches V(v1) - V(v2).
let vrv   = v(v1) - v(b)
let vrefv = v(v1) - v(v2)
meas tran vr   find vrv      at=40u
meas tran vref find vrefv    at=40u
let error_mv = 1e3*(vr - vref)
echo
echo Figures
print error_mv
.endc
.end
