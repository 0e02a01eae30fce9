* -----------------------------------------------------------------------------
* isebuf.spice    isebuf top level with node B joined
* -----------------------------------------------------------------------------

.subckt isebuf vdd vss vddo vsso inp inn out ibias trim0 trim1 trim2 trim3 en
xcore vdd vss vddo vsso inp inn out ibias trim0 trim1 trim2 trim3 en b b isebuf_open
.ends isebuf
