isebuf_comp block bench
* -----------------------------------------------------------------------------
* isebuf_comp.sp    Cc and Cb seen from y, output loaded
* -----------------------------------------------------------------------------

.include ../../build/cells/isebuf_comp.spice
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd   = 1.2
.param vload = 0.25
.param rload = 10e3
.param cload = 5e-12
.param vyq   = 0.33

* -----------------------------------------------------------------------------
* Neighbours
* -----------------------------------------------------------------------------
* y is fed through 100 kOhm standing for the first-stage output resistance.
* x is held at the Moutp gate level, 0.46 V below vdd.
vy    ys    0    dc {vyq} ac 1
ry    ys    y    100k
vx    xs    0    {vdd - 0.46}
vss   vss   0    0
vl    vl    0    {vload}

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
* vsx and vso return the currents of Cb and Cc, so that substrate capacitance
* and a plate wired to vss do not count.
xcomp x y out vss isebuf_comp
vsx   x     xs   0
vso   out   outl 0
rl    outl  vl   {rload}
cl    outl  vl   {cload}

.control
set num_threads=1

ac dec 20 100k 10meg
let dv    = v(y) - v(out)
let yc    = i(vso)/dv
let ccv   = imag(yc)/(2*pi*frequency)
let cbv   = imag(i(vsx)/v(y))/(2*pi*frequency)
meas ac cc  find ccv at=1meg
meas ac cb  find cbv at=1meg

* Figures
* cy_pf is the capacitance that reaches x and out from y at 1 MHz.
let cc_pf  = cc*1e12
let cb_pf  = cb*1e12
let cy_pf  = cc_pf + cb_pf
echo
echo Figures
print cy_pf cc_pf cb_pf
.endc
.end
