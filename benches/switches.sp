isebuf switches bench
* -----------------------------------------------------------------------------
* switches.sp    trim switch on-resistance against the LSB
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
op
let ron0_ohm = 1/@n.xdut.xcore.xbattery.xmsw0.nsg13_lv_nmos[gds]
let ron1_ohm = 1/@n.xdut.xcore.xbattery.xmsw1.nsg13_lv_nmos[gds]
let ron2_ohm = 1/@n.xdut.xcore.xbattery.xmsw2.nsg13_lv_nmos[gds]
let ron3_ohm = 1/@n.xdut.xcore.xbattery.xmsw3.nsg13_lv_nmos[gds]
let bforce_v = v(xdut.b)
print ron0_ohm ron1_ohm ron2_ohm ron3_ohm bforce_v
.endc
.end
