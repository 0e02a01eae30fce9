isebuf replica step bench
* -----------------------------------------------------------------------------
* replica_step.sp    replica loop ringing after a small ibias step
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

* 2 % bias step at 5 us, 1 ns edge
.param step=0.02
ibstep 0 ibias pwl(0 0 5u 0 5.001u {step*ibias})

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
save v(xdut.xcore.ngate) i(vddo)
tran 1n 15u 4u 2n
let ngate = v(xdut.xcore.ngate)
meas tran ngate_before avg ngate from=4.5u to=5u
meas tran ngate_after avg ngate from=14u to=15u
meas tran ngate_peak max ngate from=5u to=14u
meas tran ngate_valley min ngate from=5u to=14u
let swing = ngate_after - ngate_before
let overshoot_pct = 100*min(ngate_peak - ngate_after, ngate_after - ngate_valley)/abs(swing)
let ip = -i(vddo)
meas tran iq_before avg ip from=4.5u to=5u
meas tran iq_after avg ip from=14u to=15u
let iq_step_pct = 100*(iq_after - iq_before)/iq_before
print overshoot_pct iq_step_pct
.endc
.end
