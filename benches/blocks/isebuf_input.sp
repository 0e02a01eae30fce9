isebuf_input block bench
* -----------------------------------------------------------------------------
* isebuf_input.sp    first-stage DC gain into a loaded y
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_input.spice

.param vload = 0.25
.param ibias = 10e-6
.param vcm   = 0.25
.param iq    = 100e-6
.param rbat  = 2e6

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
* pbias comes from a 20u/2u pMOS diode, as in the bias cell, on a supply of
* its own.
vdd   vdd    0      {vdd}
vdb   vdb    0      {vdd}
vss   vss    0      0
xmb3  pbias  pbias  vdb   vdb   sg13_lv_pmos w=20u l=2u ng=1 m=1
ipb   pbias  0      {ibias}

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
vinp  inp    0      {vcm}
vinn  inn    diff   {vcm}
vdiff diff   0      dc 0 ac 1

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
* on is tied to vdd, so the stage is enabled.
xin   vdd    vss    inp   inn   y   pbias   vdd   isebuf_input

* -----------------------------------------------------------------------------
* Tail current
* -----------------------------------------------------------------------------
* vdd also feeds the load branches and both cascode biases, so one tail unit
* is copied here at the cell's own pbias and tail voltages, and its supply
* current is read four times.
xmt   tcopy  pbias  vtc   vtc   sg13_lv_pmos w=20u l=2u ng=1 m=1
vtc   vtc    0      {vdd}
etail tcopy  0      xin.tail 0 1

* -----------------------------------------------------------------------------
* Load at y
* -----------------------------------------------------------------------------
* Moutn's gate with its drain at the output level. rbat stands for the
* battery sinks, about 0.5 uS at tt, returned to the quiescent level yq,
* which a diode copy of Moutn sets at the output stage's idle current.
xmn   outn   y      0     0     sg13_lv_nmos w=20u l=0.6u ng=10 m=1
vout  outn   0      {vload}
rbat  y      yq     {rbat}
xmq   yq     yq     0     0     sg13_lv_nmos w=20u l=0.6u ng=10 m=1
iyq   0      yq     {iq}

.control
set num_threads=1

* Balance point
* The first sign change of v(y) - v(yq) is interpolated. A stage that can't
* bring y to yq within 20 mV keeps zero offset, so y stays at a rail and the
* gain comes out far below its limit.
dc vdiff -20m 20m 0.05m
let error  = v(y) - v(yq)
let sweep  = v(diff)
let last   = length(error) - 1
let k      = 0
let offset = 0
while k < last
  if error[k] * error[k+1] <= 0
    let offset = sweep[k] - error[k] * (sweep[k+1] - sweep[k]) / (error[k+1] - error[k])
    break
  end
  let k = k + 1
end
alter vdiff dc = $&offset

* Tail current at the balance point
op
let tail_ua = -4e6 * i(vtc)

* Gain from inn at the balance point
* y follows inn in phase. The sign is kept, so that crossed inputs print a
* negative figure.
ac lin 1 10 10
let gain    = real(v(y))
let size    = abs(gain) + 1e-9
let gain_db = 20*log10(size) * gain/size
let tail_ua = op1.tail_ua

* Figures
echo
echo Figures
print gain_db tail_ua
.endc
.end
