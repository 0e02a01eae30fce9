isebuf settle bench
* -----------------------------------------------------------------------------
* settle.sp    follower step 0.15 V to 0.35 V and back
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

* steps at 2 us and 4 us, 1 ns edges
vin    in    0  pwl(0 0.15 2u 0.15 2.001u 0.35 4u 0.35 4.001u 0.15 6u 0.15)
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
save v(out) v(in) i(vddo) i(vsso)
tran 0.1n 6u 1.5u

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out)

* 0.1 % of the 0.2 V step
let band = 0.2e-3
meas tran high find v(out) at=3.99u
meas tran low  find v(out) at=5.99u
let rise_error = abs(v(out) - high)
let fall_error = abs(v(out) - low)
meas tran rise_last when rise_error=band fall=last from=2u to=3.99u
meas tran fall_last when fall_error=band fall=last from=4u to=5.99u
let rise_ns = (rise_last - 2.0005u)*1e9
let fall_ns = (fall_last - 4.0005u)*1e9
let settle_ns = max(rise_ns, fall_ns)

* output device currents
let ip = -i(vddo)
let in = i(vsso)
meas tran ip_min min ip from=1.9u to=6u
meas tran in_min min in from=1.9u to=6u
meas tran ip_peak max ip from=1.9u to=6u
meas tran in_peak max in from=1.9u to=6u
let imin_ua = 1e6*min(ip_min, in_min)
let ip_peak_ua = 1e6*ip_peak
let in_peak_ua = 1e6*in_peak
print rise_ns fall_ns settle_ns imin_ua ip_peak_ua in_peak_ua
.endc
.end
