* -----------------------------------------------------------------------------
* isebuf.spice    isebuf top level above the leaf cells
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* isebuf_open: replica node B split into bforce and bsense
* -----------------------------------------------------------------------------
.subckt isebuf_open vdd vss vddo vsso inp inn out ibias trim0 trim1 trim2 trim3
+ bforce bsense

* blocks
xbias    vdd  vss  ibias nbias pbias                           isebuf_bias
xinput   vdd  vss  inp   inn   y     pbias                     isebuf_input
xreplica vdd  vss  nbias pbias ibias v1 v2 bsense ngate pgate  isebuf_replica
xbattery vdd  vss  x     y     v1    bforce ngate pgate
+        trim0 trim1 trim2 trim3                               isebuf_battery
xoutput  vddo vsso vss   x     y     out   vdd   v1    v2      isebuf_output
xcomp    x    y    out   vss                                   isebuf_comp

* estimated wiring between cells
* basis: Metal2 at 0.2 fF/um over the routed length between cell edges
cw_nbias  nbias  vss   6f    $ 30 um, bias to replica
cw_ibias  ibias  vss   6f    $ 30 um, pin, bias and replica cascodes
cw_pbias  pbias  vss  16f    $ 80 um, bias to input and replica
cw_y      y      vss  16f    $ 80 um, input to battery, output and comp
cw_x      x      vss  10f    $ 50 um, battery to output and comp
cw_v1     v1     vss  12f    $ 60 um, output (M1) to replica and battery
cw_v2     v2     vss   8f    $ 40 um, output (M2) to replica
cw_ngate  ngate  vss   8f    $ 40 um, replica to battery
cw_pgate  pgate  vss   8f    $ 40 um, replica to battery
cw_bforce bforce vss   4f    $ 20 um, battery side of node B
cw_bsense bsense vss   4f    $ 20 um, DA side of node B
cw_out    out    vss  20f    $ 100 um, output pair, comp and pin
cw_inp    inp    vss   6f    $ 30 um, pin to input pair
cw_inn    inn    vss   6f    $ 30 um, pin to input pair
.ends isebuf_open

* -----------------------------------------------------------------------------
* isebuf: node B joined
* -----------------------------------------------------------------------------
.subckt isebuf vdd vss vddo vsso inp inn out ibias trim0 trim1 trim2 trim3
xcore vdd vss vddo vsso inp inn out ibias trim0 trim1 trim2 trim3 b b isebuf_open
.ends isebuf
