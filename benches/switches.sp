isebuf switches bench
* -----------------------------------------------------------------------------
* switches.sp    trim and safe-state switch on-resistance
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

* series switch of R against its twin in R', which R/R' should match
let gds_series = @n.xdut.xcore.xbattery.xmswr1.nsg13_lv_nmos[gds] + @n.xdut.xcore.xbattery.xmswr2.nsg13_lv_nmos[gds]
let ron_series_ohm = 1/gds_series
let ron_twin_ohm = 1/@n.xdut.xcore.xbattery.xmswt.nsg13_lv_nmos[gds]
let twin_ratio = ron_series_ohm/ron_twin_ohm
print ron_series_ohm ron_twin_ohm twin_ratio
.endc
.end
