isebuf startup bench
* -----------------------------------------------------------------------------
* startup.sp    supply ramp over 1 us with the bias source
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.param code=8

* supplies and bias ramp from 0.1 us to 1.1 us
vdd    vdd   0  pwl(0 0 0.1u 0 1.1u {vdd})
vddo   vddo  0  pwl(0 0 0.1u 0 1.1u {vdd})
vsso   vsso  0  0
ib     0     ibias  pwl(0 0 0.1u 0 1.1u {ibias})
rib    ibias 0      10meg

* trim pins follow the supply
bt0    t0    0  v = v(vdd)*(code - 2*floor(code/2))
bt1    t1    0  v = v(vdd)*(floor(code/2) - 2*floor(code/4))
bt2    t2    0  v = v(vdd)*(floor(code/4) - 2*floor(code/8))
bt3    t3    0  v = v(vdd)*floor(code/8)
rt0    t0    trim0  1k
rt1    t1    trim1  1k
rt2    t2    trim2  1k
rt3    t3    trim3  1k

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 isebuf
rl     out   vl  {rload}
cl     out   vl  {cload}
vl     vl    0   {vload}

.control
set num_threads=1
save v(out) i(vddo) v(xdut.xcore.x) v(xdut.xcore.y)
tran 2n 30u 0 10n uic

* final values over the last microsecond
let ip = -i(vddo)
let vab = v(xdut.xcore.x) - v(xdut.xcore.y)
meas tran out_final avg v(out) from=29u to=30u
meas tran ip_final avg ip from=29u to=30u
meas tran vab_final avg vab from=29u to=30u

* settled: output within 1 mV, output current within 2 %
let out_error = abs(v(out) - out_final)
let ip_error = abs(ip - ip_final)/ip_final
meas tran out_last when out_error=1e-3 fall=last from=1.1u to=29u
meas tran ip_last when ip_error=0.02 fall=last from=1.1u to=29u
let startup_us = (max(out_last, ip_last) - 1.1u)*1e6

* battery and inrush
let vab_target = 0.9*vab_final
meas tran vab_90 when vab=vab_target rise=last from=0 to=29u
let vab_90_us = (vab_90 - 1.1u)*1e6
meas tran ip_peak max ip from=0 to=30u
let ip_peak_ua = 1e6*ip_peak
print startup_us vab_90_us ip_peak_ua
.endc
.end
