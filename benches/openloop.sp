isebuf openloop bench
* -----------------------------------------------------------------------------
* openloop.sp    follower loop gain by double injection
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

.param level=0.25
vin    in    0  {level}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp inn out ibias trim0 trim1 trim2 trim3 en isebuf

* loop break between out and inn
vinj   brk   out  dc 0 ac 1
vsense brk   inn  dc 0
iinj   0     brk  dc 0 ac 0

.control
set num_threads=1

* voltage injection
ac dec 50 1 1g
let tv = -v(out)/v(brk)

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

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg

meas ac dc_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_deg
print ugf_mhz pm_deg
.endc
.end
