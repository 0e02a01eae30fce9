isebuf replica bench
* -----------------------------------------------------------------------------
* replica.sp    replica bias loop gain at node B
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en bforce bsense
+      isebuf_open

* loop break: bforce drives, bsense senses
vinj   brk   bforce  dc 0 ac 1
vsense brk   bsense  dc 0
iinj   0     brk     dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 50 1 1g
let tv = -v(bforce)/v(brk)
let tv_db = db(tv)
let tv_deg = 180*cph(tv)/pi
meas ac ugf_voltage_hz when tv_db=0
meas ac phase_voltage_deg find tv_deg when tv_db=0
let pm_voltage_deg = 180 + phase_voltage_deg
print pm_voltage_deg

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 1g
let ti = i(vinj)/i(vsense)

* combined return ratio
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac loop_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let ugf_khz = ugf_hz/1e3
let pm_deg = 180 + phase_deg
print ugf_khz pm_deg
.endc
.end
