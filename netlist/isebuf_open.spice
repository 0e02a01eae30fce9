* -----------------------------------------------------------------------------
* isebuf_open.spice    six leaf cells with node B split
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
.ends isebuf_open
