isebuf_battery block bench
* -----------------------------------------------------------------------------
* isebuf_battery.sp    battery ratio at one trim code, output pair as load
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_battery.spice

.param code  = 8
.param vyq   = 0.37
.param vv1   = 0.74
.param b0    = {code - 2*floor(code/2)}
.param b1    = {floor(code/2) - 2*floor(code/4)}
.param b2    = {floor(code/4) - 2*floor(code/8)}
.param b3    = {floor(code/8)}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The two diodes match the source and sink units and each carry ibias/10,
* about 1 uA.
vdd    vdd    0      {vdd}
vddo   vddo   0      {vdd}
vss    vss    0      0
ibn    vdd    ngate  {ibias/10}
xmbn   ngate  ngate  vss  vss  sg13_lv_nmos w=2u l=8u ng=1 m=1
ibp    pgate  0      {ibias/10}
xmbp   pgate  pgate  vdd  vdd  sg13_lv_pmos w=4u l=8u ng=1 m=1

* trim pins
vtrim0 drive0 0      {vdd*b0}
vtrim1 drive1 0      {vdd*b1}
vtrim2 drive2 0      {vdd*b2}
vtrim3 drive3 0      {vdd*b3}
rtrim0 drive0 trim0  1k
rtrim1 drive1 trim1  1k
rtrim2 drive2 trim2  1k
rtrim3 drive3 trim3  1k

* on and off, buffer enabled
ron    vdd    on     1k
roff   off    0      1k

* -----------------------------------------------------------------------------
* Neighbours
* -----------------------------------------------------------------------------
* y is held through 100 kOhm standing for the first-stage output resistance,
* and v1 is forced near the level of the M1 diode in the output cell.
vy     ys     0      {vyq}
rys    ys     y      100k
vv1    v1     0      {vv1}
xmoutp out    x      vddo vddo sg13_lv_pmos w=80u l=0.4u ng=10 m=1
xmoutn out    y      vss  vss  sg13_lv_nmos w=28u l=0.6u ng=10 m=1
vl     vl     0      {vload}
rl     out    vl     {rload}
cl     out    vl     {cload}

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
xbat   vdd vss x y ry v1 bforce ngate pgate trim0 trim1 trim2 trim3 on off isebuf_battery

.control
set num_threads=1
op

* Figures
* R is 8 units fed by two source units, R' is 16 1/8 units at code 8 fed by
* one sink unit, so the ratio is 16/16.125 with matched mirrors.
let ratio     = (v(x) - v(y))/(v(v1) - v(bforce))
let v_ab_mv   = 1e3*(v(x) - v(y))
let v_trim_mv = 1e3*(v(v1) - v(bforce))
echo
echo Figures
print ratio v_ab_mv v_trim_mv
.endc
.end
