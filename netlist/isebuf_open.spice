* -----------------------------------------------------------------------------
* isebuf_open.spice    seven leaf cells with node B split
* -----------------------------------------------------------------------------

.subckt isebuf_open vdd vss vddo vsso inp inn out ibias trim0 trim1 trim2 trim3
+ en bforce bsense

* blocks
xenable  vdd  vss  en    nbias enb   on    off                 isebuf_enable
xbias    vdd  vss  ibias nbias pbias enb   on                  isebuf_bias
xinput   vdd  vss  inp   inn   y     pbias on                  isebuf_input
xreplica vdd  vss  nbias pbias ibias v1 v2 bsense ngate pgate
+        on   off                                              isebuf_replica
xbattery vdd  vss  x     y     ry    v1    bforce ngate pgate
+        trim0 trim1 trim2 trim3 on off                        isebuf_battery
xoutput  vddo vsso vss   x     y     out   vdd   v1    v2      isebuf_output
xcomp    x    y    out   vss                                   isebuf_comp
.ends isebuf_open
