isebuf_replica block bench
* -----------------------------------------------------------------------------
* isebuf_replica.sp    replica loop, battery and output pair
* -----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

.include ../../cells/isebuf_replica.spice
.include ../../cells/isebuf_battery.spice

.param vsup = 1.2
.param code = 8
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8)}
.csparam code_main = {code}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd   0     dc {vsup} pwl(0 0 1u {vsup})
vddo   vddo  0     dc {vsup} pwl(0 0 1u {vsup})
vss    vss   0     0
vsso   vsso  0     0

ibias  0     nbias dc 10u pwl(0 0 1u 10u)
ribias nbias 0     10meg
xmb1   nbias nbias vss vss sg13_lv_nmos w=5u  l=2u ng=1 m=1
xmb2   pbias nbias vss vss sg13_lv_nmos w=5u  l=2u ng=1 m=1
xmb3   pbias pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=1 m=1

* trim pins
vtrim0 trim0_drive 0 dc {vsup*b0} pwl(0 0 1u {vsup*b0})
vtrim1 trim1_drive 0 dc {vsup*b1} pwl(0 0 1u {vsup*b1})
vtrim2 trim2_drive 0 dc {vsup*b2} pwl(0 0 1u {vsup*b2})
vtrim3 trim3_drive 0 dc {vsup*b3} pwl(0 0 1u {vsup*b3})
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* -----------------------------------------------------------------------------
* Replica and battery
* -----------------------------------------------------------------------------

xrep   vdd vss nbias pbias v1 bsense ngate pgate isebuf_replica
xbat   vdd vss x y v1 bforce ngate pgate trim0 trim1 trim2 trim3 isebuf_battery

* loop break at node B
vinj   bsense bforce dc 0 ac 1
iinj   0      bforce dc 0 ac 0

* -----------------------------------------------------------------------------
* Output pair and Y servo
* -----------------------------------------------------------------------------

xmoutp out x vddo vdd sg13_lv_pmos w=80u l=0.4u ng=8 m=1
xmoutn out y vsso vss sg13_lv_nmos w=40u l=0.6u ng=4 m=1
rload  out vload 10k
vload  vload 0 0.25

* The VCCS stands in for the first stage and integrates out - 0.25 V onto y,
* so the pair carries equal currents at the follower's quiescent point.
gservo 0 y out vload 1m
cservo y 0 1n
rservo y 0 1g

* -----------------------------------------------------------------------------
* Analyses
* -----------------------------------------------------------------------------

.control
set num_threads=1
option gmin=1e-12 reltol=1e-4

* quiescent point
set code_default = $&code_main
op
let v_ab_mv        = 1e3*(v(x) - v(y))
let v1_minus_v2_mv = 1e3*(v(v1) - v(xrep.v2))
let iq_ua          = -1e6*i(vddo)
let ir_ua          = 1e6*(@n.xbat.xmsrc1.nsg13_lv_pmos[ids] + @n.xbat.xmsrc2.nsg13_lv_pmos[ids] + @n.xbat.xmsrc3.nsg13_lv_pmos[ids] + @n.xbat.xmsrc4.nsg13_lv_pmos[ids])
let irp_ua         = 1e6*@n.xbat.xmsnkp.nsg13_lv_nmos[ids]
let b_minus_v2_mv  = 1e3*(v(bforce) - v(xrep.v2))
print v_ab_mv v1_minus_v2_mv iq_ua ir_ua irp_ua b_minus_v2_mv
print v(v1) v(xrep.v2) v(bforce) v(x) v(y) v(out) v(ngate) v(pgate) v(xrep.dtail) v(xrep.casc)

* Double injection: a voltage run and a current run, combined as
* T = (Tv*Ti - 1)/(Tv + Ti + 2).
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1k 100meg
let tv = -v(bforce)/v(bsense)
set voltage_run = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 100meg
let tv  = {$voltage_run}.tv
let ti  = -(1 + i(vinj))/i(vinj)
let t   = (tv*ti - 1)/(tv + ti + 2)
let t_db  = db(t)
let t_deg = 180*cph(t)/pi
let v_db  = db(tv)
let v_deg = 180*cph(tv)/pi
let phase_t = -999
let phase_v = -999
meas ac dc_loop_gain_db find t_db at=1k
meas ac crossover_hz when t_db=0
meas ac phase_t find t_deg when t_db=0
meas ac phase_v find v_deg when v_db=0
let pm_tian_deg    = phase_t + 180
let pm_voltage_deg = phase_v + 180
let crossover_khz  = crossover_hz/1e3
print pm_tian_deg pm_voltage_deg crossover_khz dc_loop_gain_db

* every trim code
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  op
  let iq_ua_code$c   = -1e6*i(vddo)
  let v_ab_mv_code$c = 1e3*(v(x) - v(y))
  print iq_ua_code$c v_ab_mv_code$c
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10k 100meg
  let tv = -v(bforce)/v(bsense)
  set voltage_run = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10k 100meg
  let tv = {$voltage_run}.tv
  let ti = -(1 + i(vinj))/i(vinj)
  let t  = (tv*ti - 1)/(tv + ti + 2)
  let t_db  = db(t)
  let t_deg = 180*cph(t)/pi
  let phase_t = -999
  meas ac phase_t find t_deg when t_db=0
  let pm_tian_deg_code$c = phase_t + 180
  print pm_tian_deg_code$c
end

* Trim switch resistance, all on (code 0) and each alone (code 15 less its bit).
* Each segment is measured at code 15, where all of them carry Ir'.
alterparam code = 15
reset
op
let irp = @n.xbat.xmsnkp.nsg13_lv_nmos[ids]
let segment0 = (v(xbat.tap0) - v(bforce))/irp
let segment1 = (v(xbat.tap1) - v(xbat.tap0))/irp
let segment2 = (v(xbat.tap2) - v(xbat.tap1))/irp
let segment3 = (v(xbat.tap3) - v(xbat.tap2))/irp
set segment0 = $&segment0
set segment1 = $&segment1
set segment2 = $&segment2
set segment3 = $&segment3
alterparam code = 0
reset
op
let ron_sw0_code0_ratio = 1/@n.xbat.xmsw0.nsg13_lv_nmos[gds]/$segment0
let ron_sw1_code0_ratio = 1/@n.xbat.xmsw1.nsg13_lv_nmos[gds]/$segment1
let ron_sw2_code0_ratio = 1/@n.xbat.xmsw2.nsg13_lv_nmos[gds]/$segment2
let ron_sw3_code0_ratio = 1/@n.xbat.xmsw3.nsg13_lv_nmos[gds]/$segment3
let ron_sw0_code0_ohm   = 1/@n.xbat.xmsw0.nsg13_lv_nmos[gds]
print ron_sw0_code0_ohm ron_sw0_code0_ratio ron_sw1_code0_ratio ron_sw2_code0_ratio ron_sw3_code0_ratio
alterparam code = 14
reset
op
let ron_sw0_code14_ratio = 1/@n.xbat.xmsw0.nsg13_lv_nmos[gds]/$segment0
print ron_sw0_code14_ratio
alterparam code = 13
reset
op
let ron_sw1_code13_ratio = 1/@n.xbat.xmsw1.nsg13_lv_nmos[gds]/$segment1
print ron_sw1_code13_ratio
alterparam code = 11
reset
op
let ron_sw2_code11_ratio = 1/@n.xbat.xmsw2.nsg13_lv_nmos[gds]/$segment2
print ron_sw2_code11_ratio
alterparam code = 7
reset
op
let ron_sw3_code7_ratio = 1/@n.xbat.xmsw3.nsg13_lv_nmos[gds]/$segment3
print ron_sw3_code7_ratio

* Startup: supply, bias and trim pins ramp together over 1 us.
alterparam code = $code_default
reset
save x y vddo#branch
tran 5n 20u uic
let iq    = -i(vddo)
let v_ab  = v(x) - v(y)
meas tran iq_final   find iq   at=20u
meas tran v_ab_final find v_ab at=20u
let iq_error   = abs(iq/iq_final - 1)
let v_ab_error = abs(v_ab - v_ab_final)
meas tran iq_settled   when iq_error=0.01 cross=last
meas tran v_ab_settled when v_ab_error=2m cross=last
meas tran iq_peak max iq
let settled = iq_settled
if v_ab_settled > iq_settled
  let settled = v_ab_settled
end
let startup_us  = 1e6*settled - 1
let iq_peak_ua  = 1e6*iq_peak
let iq_final_ua = 1e6*iq_final
print startup_us iq_peak_ua iq_final_ua
.endc

.end
