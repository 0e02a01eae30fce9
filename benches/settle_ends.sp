isebuf settle_ends bench
* -----------------------------------------------------------------------------
* settle_ends.sp    follower steps into the ends of the input range
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

* steps at 3, 5, 7, 9 and 11 us, 1 ns edges
* The step from 0.34 V back to 0.05 V at 9 us only sets up the 10 mV step at
* 11 us and is not measured.
vin    in    0  pwl(0 0.35 3u 0.35 3.001u 0.05 5u 0.05 5.001u 0.35 7u 0.35
+                   7.001u 0.34 9u 0.34 9.001u 0.05 11u 0.05 11.001u 0.06 13u 0.06)
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
save v(out)

* 0.5 ns maximum step for the 10 uV bands
tran 0.1n 13u 2.5u 0.5n

* measured edges and their 0.1 % bands
compose edge values 3u   5u   7u  11u
compose band values 0.3m 0.3m 10u 10u

* last band crossing of each step
* The crossing is taken from the last sample outside the band, not from meas,
* because a failed meas keeps an earlier value. A step still outside its band
* at the end of the hold reads nearly the whole hold, and an output that never
* leaves the band reads 10 us.
let index = vector(length(time))
let settle = vector(4)
let step = 0
while step < 4
  let start = edge[step]
  let stop = start + 1.99u
  let final = v(out)[vecmax(index*(time le stop))]
  let error = abs(v(out) - final)
  let outside = (error gt band[step])*(time ge start)*(time le stop)
  let last = vecmax(index*outside)
  if last = 0
    let settle[step] = 1e4
  else
    let before = error[last]
    let after = error[last + 1]
    let crossing = time[last] + (time[last + 1] - time[last])*(before - band[step])/(before - after)
    let settle[step] = 1e9*(crossing - start - 0.5n)
  end
  let step = step + 1
end

* 0.35 V to 0.05 V, 0.05 V to 0.35 V, 0.35 V to 0.34 V, 0.05 V to 0.06 V
let fall_ns = settle[0]
let rise_ns = settle[1]
let top_ns = settle[2]
let bottom_ns = settle[3]
let settle_ends_ns = vecmax(settle)
print fall_ns rise_ns top_ns bottom_ns settle_ends_ns
.endc
.end
