isebuf function bench
* -----------------------------------------------------------------------------
* function.sp    follower error over the input range
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  0.05
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
dc vin 0.05 0.35 0.005
let error = abs(v(out) - v(in))
meas dc track_error_v max error
let track_error_mv = 1000*track_error_v
print track_error_mv
.endc
.end
