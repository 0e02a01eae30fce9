isebuf shared-output bench
* -----------------------------------------------------------------------------
* shared.sp    two buffers on one output, one of them disabled
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

* enabled follower on the shared load
vin    in    0  0.05
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

* disabled follower, its input at the other end of the range
bin2   in2   0  v = 0.4 - v(in)
rin2   in2   inp2   1k
ib2    0     ibias2 {ibias}
rib2   ibias2 0     10meg
ren2   0     en2    1k
xoff   vdd 0 vddo vsso inp2 out out ibias2 trim0 trim1 trim2 trim3 en2 isebuf

.control
set num_threads=1
dc vin 0.05 0.35 0.005
let error = abs(v(out) - v(in))
meas dc shared_error_v max error
let shared_error_mv = 1000*shared_error_v
print shared_error_mv
.endc
.end
