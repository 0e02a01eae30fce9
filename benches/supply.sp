isebuf supply bench
* -----------------------------------------------------------------------------
* supply.sp    total supply current over the trim codes
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
save i(vdd) i(vddo)
let idd_each = vector(16)
let code_now = 0
while code_now < 16
  alterparam code = $&code_now
  reset
  tran 10n 3u
  let isupply = -i(vdd) - i(vddo)
  meas tran isupply_avg avg isupply from=2u to=3u
  let idd_each[code_now] = isupply_avg
  let code_now = code_now + 1
end
let idd_ua = 1e6*vecmax(idd_each)
let idd_min_ua = 1e6*vecmin(idd_each)
print idd_ua idd_min_ua
.endc
.end
