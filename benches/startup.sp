isebuf startup bench
* -----------------------------------------------------------------------------
* startup.sp    supply ramp over 1 us, bias and enable late or with it
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.param code=8
.include trimcode.spice

* Cases
* bias_delay and en_delay hold the bias source or the enable pin off for
* that long after the supply ramp. The start-up is timed from the last of
* the three, and out_band is the output's settling band.
.param bias_delay=0 en_delay=0 out_band=1m
.csparam t_on  = {1.1u + max(bias_delay, en_delay)}
.csparam t_end = {30u + max(bias_delay, en_delay)}
.csparam band  = {out_band}

* supplies ramp from 0.1 us to 1.1 us, bias with them or late
vdd    vdd   0  pwl(0 0 0.1u 0 1.1u {vdd})
vddo   vddo  0  pwl(0 0 0.1u 0 1.1u {vdd})
vsso   vsso  0  0
ib     0     ibias  pwl(0 0 {0.1u + bias_delay} 0 {1.1u + bias_delay} {ibias})
rib    ibias 0      10meg

* enable and trim pins follow the supply, enable gated late in 1 ns
venl   enl   0  pwl(0 {en_delay > 0 ? 0 : 1} {1.1u + en_delay} {en_delay > 0 ? 0 : 1}
+                   {1.1u + en_delay + 1n} 1)
ben    ten   0  v = v(vdd)*v(enl)
ren    ten   en  1k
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
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf
rl     out   vl  {rload}
cl     out   vl  {cload}
vl     vl    0   {vload}

* R/R' against the 2:1 sink ratio at this code
.csparam battery_ratio = {16/(15.125 + code/8)}

.control
set num_threads=1
save v(out) i(vdd) i(vddo) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcore.v1) v(xdut.xcore.v2)
tran 2n $&t_end 0 10n uic

* final values over the last microsecond
let t_final = t_end - 1u
let ip = -i(vddo)
let vab = v(xdut.xcore.x) - v(xdut.xcore.y)
let vrep = v(xdut.xcore.v1) - v(xdut.xcore.v2)
meas tran out_final avg v(out) from=$&t_final to=$&t_end
meas tran ip_final avg ip from=$&t_final to=$&t_end
meas tran vab_final avg vab from=$&t_final to=$&t_end
meas tran vrep_final avg vrep from=$&t_final to=$&t_end

* settled: output within out_band, output current within 2 %
* A signal that never leaves its band after t_on has settled at t_on. The
* measure then finds nothing and keeps the preset value.
let out_error = abs(v(out) - out_final)
let ip_error = abs(ip - ip_final)/ip_final
let out_last = t_on
let ip_last = t_on
meas tran out_last when out_error=$&band fall=last from=$&t_on to=$&t_final
meas tran ip_last when ip_error=0.02 fall=last from=$&t_on to=$&t_final
let settled_us = (max(out_last, ip_last) - t_on)*1e6

* intended state
* The battery must hold V1 - V2 scaled by R/R' at this code, within 5 % and
* 10 mV, and the output pair must carry a class-AB current. A dead replica
* loop settles quickly to the wrong state, so a wrong final state is
* reported as a 1 ms start-up.
let vab_target = vrep_final*battery_ratio
let vab_error_mv = 1000*(vab_final - vab_target)
let ip_final_ua = 1e6*ip_final
let vab_band_mv = 50*vab_target + 10
let state_ok = (abs(vab_error_mv) lt vab_band_mv) and (ip_final_ua gt 50) and (ip_final_ua lt 200)
let startup_us = state_ok*settled_us + (1 - state_ok)*1000

* battery and inrush
let vab_90_target = 0.9*vab_final
let vab_90 = 0
meas tran vab_90 when vab=vab_90_target rise=last from=0 to=$&t_final
let vab_90_us = (vab_90 - t_on)*1e6
meas tran ip_peak max ip from=0 to=$&t_end
let ip_peak_ua = 1e6*ip_peak
print startup_us settled_us state_ok vab_error_mv ip_final_ua vab_90_us ip_peak_ua

* held off: supply up, bias or enable still missing
if t_on > 1.2u
  let t_held = t_on - 1u
  let isupply = -i(vdd) - i(vddo)
  meas tran ip_held max ip from=1.1u to=$&t_held
  meas tran supply_held avg isupply from=1.1u to=$&t_held
  let ip_held_ua = 1e6*ip_held
  let supply_held_ua = 1e6*supply_held
  print ip_held_ua supply_held_ua
end
.endc
.end
