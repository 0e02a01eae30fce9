isebuf offset bench
* -----------------------------------------------------------------------------
* offset.sp    follower offset at 0.25 V
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
save v(out) v(inp) v(xdut.xcore.y) v(xdut.xcore.xinput.d1)
tran 10n 3u
meas tran out_end avg v(out) from=2.5u to=3u
meas tran inp_end avg v(inp) from=2.5u to=3u
let offset_mv = 1000*(out_end - inp_end)
print offset_mv
.endc
.end
