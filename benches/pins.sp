isebuf pins bench
* -----------------------------------------------------------------------------
* pins.sp    vddo and vsso pin current against drain current
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  pwl(0 0.15 2u 0.15 2.001u 0.35 4u 0.35 4.001u 0.15 6u 0.15)
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
save i(vddo) i(vsso) @n.xdut.xcore.xoutput.xmoutp.nsg13_lv_pmos[ids] @n.xdut.xcore.xoutput.xmoutn.nsg13_lv_nmos[ids]
tran 0.1n 6u 1.5u

* pin less drain, over both steps
let p_drain = abs(@n.xdut.xcore.xoutput.xmoutp.nsg13_lv_pmos[ids])
let n_drain = abs(@n.xdut.xcore.xoutput.xmoutn.nsg13_lv_nmos[ids])
let p_difference = abs(-i(vddo) - p_drain)
let n_difference = abs(i(vsso) - n_drain)
meas tran p_worst max p_difference from=1.9u to=6u
meas tran n_worst max n_difference from=1.9u to=6u
meas tran p_drain_min min p_drain from=1.9u to=6u
meas tran n_drain_min min n_drain from=1.9u to=6u
let drain_imin_ua = 1e6*min(p_drain_min, n_drain_min)
let p_difference_ua = 1e6*p_worst
let n_difference_ua = 1e6*n_worst
print p_difference_ua n_difference_ua drain_imin_ua
.endc
.end
