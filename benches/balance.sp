isebuf balance bench
* -----------------------------------------------------------------------------
* balance.sp    systematic offset terms without mismatch
* -----------------------------------------------------------------------------

.include ../netlist/isebuf.spice
.include fixture.spice

vin    in    0  {vload}
rin    in    inp  1k
xdut   vdd 0 vddo vsso inp out out ibias trim0 trim1 trim2 trim3 en isebuf

.control
set num_threads=1
op
let out_minus_inp_mv = 1000*(v(out) - v(inp))
let y_minus_g1_mv = 1000*(v(xdut.xcore.y) - v(xdut.xcore.xinput.g1))
let mirror_drains_mv = 1000*(v(xdut.xcore.xinput.s2) - v(xdut.xcore.xinput.s1))
let ir_top = @n.xdut.xcore.xbattery.xmsrc1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xbattery.xmsrc2.nsg13_lv_pmos[ids]
let ir_bottom = @n.xdut.xcore.xbattery.xmsnk1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xbattery.xmsnk2.nsg13_lv_nmos[ids]
let ir_top_ua = 1e6*abs(ir_top)
let ir_bottom_ua = 1e6*abs(ir_bottom)
let ir_difference_na = 1e9*(abs(ir_top) - abs(ir_bottom))
let v_ab_mv = 1000*(v(xdut.xcore.x) - v(xdut.xcore.y))
let v1_minus_v2_mv = 1000*(v(xdut.xcore.v1) - v(xdut.xcore.v2))
print out_minus_inp_mv y_minus_g1_mv mirror_drains_mv ir_top_ua ir_bottom_ua ir_difference_na v_ab_mv v1_minus_v2_mv
.endc
.end
