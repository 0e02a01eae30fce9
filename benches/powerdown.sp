isebuf power-down bench
* -----------------------------------------------------------------------------
* powerdown.sp    supply current and output leakage with en low
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice
.param enable=0

* The output pin is forced through an ammeter to 0.05 V, the load's
* 0.25 V and 0.35 V in turn, 5 us each.
vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp pin pin ibias trim0 trim1 trim2 trim3 en isebuf
vpin   out   pin  0
vforce out   0  pwl(0 0.05 5u 0.05 5.001u {vload} 10u {vload} 10.001u 0.35 15u 0.35)

.control
set num_threads=1
save i(vdd) i(vddo) i(vpin) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.ry)
+ v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(vdd)
tran 10n 15u

* supply current, last microsecond of each level
let isupply = -i(vdd) - i(vddo)
meas tran supply_low  avg isupply from=4u  to=5u
meas tran supply_mid  avg isupply from=9u  to=10u
meas tran supply_high avg isupply from=14u to=15u
let supply_pd_ua = 1e6*max(max(supply_low, supply_mid), supply_high)

* output leakage into the pin
meas tran leak_low  avg i(vpin) from=4u  to=5u
meas tran leak_high avg i(vpin) from=14u to=15u
let leak_low_ua  = 1e6*leak_low
let leak_high_ua = 1e6*leak_high
let leak_ua = max(abs(leak_low_ua), abs(leak_high_ua))

* safe state: drop across R at its nominal 200 kohm, clamped nodes
let r_drop = v(xdut.xcore.x) - v(xdut.xcore.ry)
meas tran r_drop_mid avg r_drop from=9u to=10u
let r_current_na = 1e9*r_drop_mid/200e3
let x_to_vdd = v(vdd) - v(xdut.xcore.x)
let gate_p_to_vdd = v(vdd) - v(xdut.xcore.pgate)
meas tran x_low     max x_to_vdd          from=9u to=10u
meas tran y_high    max v(xdut.xcore.y)     from=9u to=10u
meas tran pgate_low max gate_p_to_vdd       from=9u to=10u
meas tran ngate_high max v(xdut.xcore.ngate) from=9u to=10u
let x_low_mv      = 1e3*x_low
let y_high_mv     = 1e3*y_high
let pgate_low_mv  = 1e3*pgate_low
let ngate_high_mv = 1e3*ngate_high
print supply_pd_ua leak_ua leak_low_ua leak_high_ua r_current_na x_low_mv y_high_mv pgate_low_mv ngate_high_mv
.endc
.end
