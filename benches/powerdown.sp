isebuf power-down bench
* -----------------------------------------------------------------------------
* powerdown.sp    supply current and output leakage with en low
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

* Two runs: en falls at 5 us from operation, then en low from the start.
* The load resistor is left out, so the ammeter reads the output pin alone
* once the output is forced.
.param toggle_at=5u rload=1e12

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp pin pin ibias trim0 trim1 trim2 trim3 en isebuf
vpin   out   pin  0

* output forced from 8 us to the load's 0.25 V, then 0.05 V and 0.35 V
vforce force 0  pwl(0 {vload} 15u {vload} 15.001u 0.05 20u 0.05 20.001u 0.35 25u 0.35)
vclose close 0  pwl(0 0 8u 0 8.001u 1)
sforce force out close 0 forcing
.model forcing sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
save i(vdd) i(vddo) i(vpin) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.ry)
+ v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(vdd)
let supply_case = vector(2)
let leak_case   = vector(2)
let run = 0
while run < 2
  if run = 1
    alterparam enable = 0
    alterparam toggle_at = 1
    reset
  end
  tran 10n 25u

  * supply current, last microsecond of each level
  let isupply = -i(vdd) - i(vddo)
  meas tran supply_mid  avg isupply from=14u to=15u
  meas tran supply_low  avg isupply from=19u to=20u
  meas tran supply_high avg isupply from=24u to=25u
  let supply_case[run] = 1e6*max(max(supply_low, supply_mid), supply_high)

  * output pin current
  meas tran leak_low  avg i(vpin) from=19u to=20u
  meas tran leak_high avg i(vpin) from=24u to=25u
  let leak_case[run] = 1e6*max(abs(leak_low), abs(leak_high))

  * safe state entered from operation: drop across R at its nominal
  * 200 kohm, clamped nodes
  if run = 0
    let r_drop = v(xdut.xcore.x) - v(xdut.xcore.ry)
    meas tran r_drop_mid avg r_drop from=14u to=15u
    let x_to_vdd = v(vdd) - v(xdut.xcore.x)
    let pgate_to_vdd = v(vdd) - v(xdut.xcore.pgate)
    meas tran x_low      max x_to_vdd            from=14u to=15u
    meas tran y_high     max v(xdut.xcore.y)     from=14u to=15u
    meas tran pgate_low  max pgate_to_vdd        from=14u to=15u
    meas tran ngate_high max v(xdut.xcore.ngate) from=14u to=15u
    let r_current_na  = 1e9*r_drop_mid/200e3
    let x_low_mv      = 1e3*x_low
    let y_high_mv     = 1e3*y_high
    let pgate_low_mv  = 1e3*pgate_low
    let ngate_high_mv = 1e3*ngate_high
    print r_current_na x_low_mv y_high_mv pgate_low_mv ngate_high_mv
  end
  let run = run + 1
end

let supply_from_on_ua  = supply_case[0]
let supply_from_off_ua = supply_case[1]
let leak_from_on_ua    = leak_case[0]
let leak_from_off_ua   = leak_case[1]
let supply_pd_ua = vecmax(supply_case)
let leak_ua      = vecmax(leak_case)
print supply_pd_ua leak_ua supply_from_on_ua supply_from_off_ua leak_from_on_ua leak_from_off_ua
.endc
.end
