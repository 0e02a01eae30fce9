isebuf_enable block bench
* -----------------------------------------------------------------------------
* isebuf_enable.sp    bias-present detector release and enable levels
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_enable.spice

* -----------------------------------------------------------------------------
* Supply and enable
* -----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
ven    ten    0      {vdd}
ren    ten    en     1k
vmid   mid    0      {vdd/2}

* -----------------------------------------------------------------------------
* nbias diode
* -----------------------------------------------------------------------------
* One unit of the bias mirror, fed from a swept source.
ib     vdd    nbias  0
xmb    nbias  nbias  vss    vss    sg13_lv_nmos w=5u l=2u ng=1 m=1

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
xen    vdd    vss    en     nbias  enb    on     off    isebuf_enable

.control
set num_threads=1

* Release current with en high
dc ib 0 10u 0.02u
meas dc detect when v(on)=v(mid) cross=1
let detect_ua = 1e6 * detect
let last      = length(v(on)) - 1
let on_zero_v = v(on)[0]
let on_v      = v(on)[last]
let off_v     = v(off)[last]

* Figures
echo
echo Figures
print detect_ua on_zero_v on_v off_v

* Levels with en low at full bias
alter ven dc = 0
alter ib dc = 10u
op
let on_low_v   = v(on)
let off_high_v = v(off)
print on_low_v off_high_v
.endc
.end
