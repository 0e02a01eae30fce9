isebuf_output block bench
* --------------------------------------------------------------------------
* isebuf_output.sp    output pair with compensation at tt
* --------------------------------------------------------------------------

.include ../../cells/isebuf_output.spice
.include ../../cells/isebuf_comp.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* --------------------------------------------------------------------------
* Neighbours
* --------------------------------------------------------------------------
* The battery is replaced by its Thevenin equivalent: V_AB in series with
* R (4 x 24.9 kOhm rppd) in parallel with the 6.3 MOhm of the Ir sources.
* cnx and cny hold the neighbours' drains and R's substrate capacitance
* (25 fF at x, 56 fF at y, probed on the flat first cut) plus 20 fF of wiring.
.param vsup  = 1.2
.param vab   = 0.41
.param rbat  = 98k
.param cnx   = 45f
.param cny   = 75f
.param vyq   = 0.33

vddo  vddo  0  {vsup}
vsso  vsso  0  0
vss   vss   0  0
vdd   vdd   0  {vsup}
vl    vl    0  0.25

* --------------------------------------------------------------------------
* Block under test, y from 1 kOhm
* --------------------------------------------------------------------------
vy    ys    0   dc {vyq} ac 1
ry    ys    y   1k
vabt  xb    y   {vab}
rbt   xb    x   {rbat}
cnxt  x     vss {cnx}
cnyt  y     vss {cny}
xout  vddo vsso vss x y out  isebuf_output
xcomp x y out vss            isebuf_comp
rl    out   vl  10k
cl    out   vl  5p

* --------------------------------------------------------------------------
* Probe A: X-node capacitance with y held
* --------------------------------------------------------------------------
vya   ya    0   {vyq}
vaba  xba   ya  {vab}
rba   xba   xa  {rbat}
cnxa  xa    vss {cnx}
ixa   0     xa  dc 0 ac 1
xouta vdd vss vss xa ya outa isebuf_output
rla   outa  vl  10k
cla   outa  vl  5p

* --------------------------------------------------------------------------
* Probe B: Y-node capacitance without Cc
* --------------------------------------------------------------------------
* The far end of Cc is bootstrapped to y, so only C1 is seen at y.
vyb   yb0   0   {vyq}
ryb   yb0   yb  10meg
iyb   0     yb  dc 0 ac 1
vabb  xbb   yb  {vab}
rbb   xbb   xb2 {rbat}
cnxb  xb2   vss {cnx}
cnyb  yb    vss {cny}
eboot ccb   0   yb 0 1
xoutb vdd vss vss xb2 yb outb isebuf_output
xcmpb xb2 yb ccb vss          isebuf_comp
rlb   outb  vl  10k
clb   outb  vl  5p

* --------------------------------------------------------------------------
* Probe C: out-node capacitance without the 5 pF load
* --------------------------------------------------------------------------
vyc   yc    0   {vyq}
vxc   xc    0   {vyq + vab}
ioc   0     outc dc 0 ac 1
xoutc vdd vss vss xc yc outc isebuf_output
rlc   outc  vl  10k

* --------------------------------------------------------------------------
* Probe D: class-AB curve with out held at 0.25 V
* --------------------------------------------------------------------------
vddd  vddd  0   {vsup}
vssd  vssd  0   0
vyd   yd    0   {vyq}
vabd  xd    yd  {vab}
vod   outd  0   0.25
xoutd vddd vssd vss xd yd outd isebuf_output

* --------------------------------------------------------------------------
* Probe S: follower step, 0.15 V to 0.35 V and back
* --------------------------------------------------------------------------
* The first stage is a 0.29 mS transconductor limited to the 40 uA tail,
* with 100 kOhm at y, so y is stepped as hard as the real pair can.
vdds  vdds  0   {vsup}
vssos vssos 0   0
vins  ins   0   pwl(0 0.15 200n 0.15 201n 0.35 700n 0.35 701n 0.15 1.2u 0.15)
bgm   ys2   0   i = 40u*tanh(0.29m*(v(ins) - v(outs))/40u)
ryo   ys2   yq  100k
vyqs  yq    0   {vyq}
vabs  xbs   ys2 {vab}
rbs   xbs   xs  {rbat}
cnxs  xs    vss {cnx}
cnys  ys2   vss {cny}
xouts vdds vssos vss xs ys2 outs isebuf_output
xcmps xs ys2 outs vss            isebuf_comp
rls   outs  vl  10k
cls   outs  vl  5p

.control
set num_threads=1
option gmin=1e-12 reltol=1e-4 noinit

* Calibrate y for out = 0.25 V
dc vy 0.25 0.45 0.2m
meas dc vq find v(ys) when v(out)=0.25
alterparam vyq = $&vq
reset

* Quiescent point
op
let iqn_ua  = i(vsso)*1e6
let vout_v  = v(out)
let vx_v    = v(x)
let vy_v    = v(y)
print iqn_ua vout_v vx_v vy_v
print @n.xout.xmoutp.nsg13_lv_pmos[vth] @n.xout.xmoutp.nsg13_lv_pmos[vdss] @n.xout.xmoutp.nsg13_lv_pmos[gds] @n.xout.xmoutp.nsg13_lv_pmos[cgg]
print @n.xout.xmoutn.nsg13_lv_nmos[vth] @n.xout.xmoutn.nsg13_lv_nmos[vdss] @n.xout.xmoutn.nsg13_lv_nmos[gds] @n.xout.xmoutn.nsg13_lv_nmos[cgg]
set iqv   = "$&i(vddo)"
set gmpv  = $&@n.xout.xmoutp.nsg13_lv_pmos[gm]
set gmnv  = $&@n.xout.xmoutn.nsg13_lv_nmos[gm]
set cggpv = $&@n.xout.xmoutp.nsg13_lv_pmos[cgg]

* Class-AB curve, 2.4 x IQ pushed by either device
dc vyd 0.15 0.50 0.2m
let ipd  = -i(vddd)*1e6
let ind  = i(vssd)*1e6
let push = -2.4e6*$iqv
meas dc in_push find ind when ipd=$&push
meas dc ip_push find ipd when ind=$&push
set inpush = $&in_push
set ippush = $&ip_push

* Small signal
ac dec 20 1k 100meg
let gain2 = db(v(out)/v(y))
let cxv   = imag(1/v(xa))/(2*pi*frequency)
let c1v   = imag(1/v(yb))/(2*pi*frequency)
let coutv = imag(1/v(outc))/(2*pi*frequency)
meas ac gain2_db find gain2 at=1k
meas ac cx       find cxv   at=1meg
meas ac cxhf     find cxv   at=20meg
meas ac c1       find c1v   at=20meg
meas ac co       find coutv at=20meg
set gain2v = $&gain2_db
set cxv    = $&cx
set cxhfv  = $&cxhf
set c1v    = $&c1
set coutv  = $&co

* Follower step
tran 0.1n 1.2u
let ipt = -i(vdds)*1e6
let int = i(vssos)*1e6
meas tran ip_peak max ipt from=150n to=1.2u
meas tran in_peak max int from=150n to=1.2u
meas tran ip_min  min ipt from=150n to=1.2u
meas tran in_min  min int from=150n to=1.2u

* Figures
* Cc, Cb and cnx are repeated from the cells and the neighbours above, so
* they must follow any change there.
let cc            = 2.17e-12
let cb            = 2.65e-12
let cnx           = 45e-15
let gm2           = $gmpv + $gmnv
let c1            = $c1v
let c2            = 5e-12 + $coutv
let iq_ua         = -$iqv*1e6
let gm2_ms        = gm2*1e3
let gain2_db      = $gain2v
let c_x_ff        = $cxv*1e15
let c_x_hf_ff     = $cxhfv*1e15
let cgx_ff        = ($cggpv + cnx)*1e15
let cb_over_cx    = cb/$cxv
let cb_over_cgx   = cb/($cggpv + cnx)
let c1_ff         = c1*1e15
let cout_ff       = $coutv*1e15
let p2_mhz        = gm2*cc/(2*pi*(c1*c2 + cc*(c1 + c2)))/1e6
let in_at_push_ua = $inpush
let ip_at_push_ua = $ippush
let imin_ua       = ip_min
if in_min < ip_min
  let imin_ua = in_min
end
let push_p_ratio  = -ip_peak/($iqv*1e6)
let push_n_ratio  = -in_peak/($iqv*1e6)
echo
echo Figures
print iq_ua gm2_ms gain2_db c_x_ff c_x_hf_ff cgx_ff cb_over_cx cb_over_cgx
print c1_ff cout_ff p2_mhz in_at_push_ua ip_at_push_ua
print imin_ua push_p_ratio push_n_ratio
.endc
.end
