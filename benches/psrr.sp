isebuf psrr bench
* -----------------------------------------------------------------------------
* psrr.sp    supply rejection of the follower
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice
.param ripple=1

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
ac dec 20 1k 100meg
let rejection_db = -db(v(out))
meas ac psrr_db find rejection_db at=1meg
meas ac psrr_10k_db find rejection_db at=10k
.endc
.end
