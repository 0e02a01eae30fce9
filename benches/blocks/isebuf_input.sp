isebuf_input block bench
* ------------------------------------------------------------------
* isebuf_input.sp    first stage and bias, Y servoed
* ------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/isebuf_bias.spice
.include ../../cells/isebuf_input.spice

.temp 27
.param vdd=1.2 vin=0.25 yq=0.33 ibias=10u

* ------------------------------------------------------------------
* Supplies and bias current
* ------------------------------------------------------------------
vddb    vddb    0       {vdd}
vddi    vddi    0       {vdd}
ib      0       ibias   {ibias}
rib     ibias   0       10meg

* ------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------
xbias   vddb 0 ibias nbias pbias    isebuf_bias
xin     vddi 0 inp inn y pbias      isebuf_input

* ------------------------------------------------------------------
* Input drive
* ------------------------------------------------------------------
vin     inp0    0       {vin}
rin     inp0    inp     1k

* ------------------------------------------------------------------
* Load at Y
* ------------------------------------------------------------------
* Moutn gate
xmoutn  outq    y       0       0       sg13_lv_nmos w=40u l=0.6u ng=4 m=1
voutq   outq    0       0.25

* Ir sink, four units mirrored from a 0.85 uA reference
isref   0       ngate   0.85u
xsref   ngate   ngate   0       0       sg13_lv_nmos w=1u l=4u ng=1 m=1
xsnk1   y       ngate   0       0       sg13_lv_nmos w=1u l=4u ng=1 m=1
xsnk2   y       ngate   0       0       sg13_lv_nmos w=1u l=4u ng=1 m=1
xsnk3   y       ngate   0       0       sg13_lv_nmos w=1u l=4u ng=1 m=1
xsnk4   y       ngate   0       0       sg13_lv_nmos w=1u l=4u ng=1 m=1

* Ir from the battery sources arrives through R, far above the Y impedance
isrc    0       y       3.4u

* Cc to the output, which is quiet here
cc      y       0       2.17p

* Y short for the transconductance run, left open until altered
cshort  y       yshort  1e-18
vshort  yshort  0       0

* ------------------------------------------------------------------
* DC hold
* ------------------------------------------------------------------
* Inductors fix Y at yq and inn at inp for DC and open at AC, so the pair
* imbalance flows in lyq and reads as offset through gm1.
vyq     yq      0       {yq}
lyq     yq      y       1e6
linn    inp0    inn     1e6
cac     inn     vac     1
vac     vac     0       dc 0 ac 1

.control
set num_threads=1
option gmin=1e-12 reltol=1e-4

* quiescent point
op
let idd_bias_ua    = -1e6*i(vddb)
let idd_input_ua   = -1e6*i(vddi)
let y_minus_g1_mv  = 1e3*(v(y) - v(xin.g1))
let s2_minus_s1_mv = 1e3*(v(xin.s2) - v(xin.s1))
let offset_sys_mv  = 1e3*i(lyq)/@n.xin.xmi2.nsg13_lv_pmos[gm]
print idd_bias_ua idd_input_ua y_minus_g1_mv s2_minus_s1_mv offset_sys_mv
print v(y) v(inn) v(xin.tail) v(xin.d1) v(xin.g1) v(xin.s1) v(xin.s2) v(nbias) v(pbias)
print @n.xin.xmi2.nsg13_lv_pmos[ids] @n.xin.xmi2.nsg13_lv_pmos[gm] @n.xin.xml2.nsg13_lv_nmos[vdss] @n.xin.xmc2.nsg13_lv_nmos[vdss]

* gain into Y
ac dec 20 100 1g
meas ac gain1_db find vdb(y) at=1k

* transconductance into the shorted Y
alter cshort = 1
ac lin 1 30meg 30meg
let gm1_lag_30mhz_deg = 180 - 180/pi*cph(-i(vshort)/v(inn))
print gm1_lag_30mhz_deg
ac lin 1 1k 1k
let gm1_us  = 1e6*mag(i(vshort))/mag(v(inn))
let ugf_mhz = gm1_us/(2*pi*2.17e-12)/1e12
print gm1_us ugf_mhz
alter cshort = 1e-18

* pair headroom at the bottom of the input range
alter vin dc = 0.05
op
let vsd_pair_min_mv = 1e3*(v(xin.tail) - max(v(xin.d1), v(y)))
print vsd_pair_min_mv

* tail headroom at the top of the input range
alter vin dc = 0.35
op
let vsd_tail_mv = 1e3*(v(vddi) - v(xin.tail))
print vsd_tail_mv
.endc

.end
