lumen_core array unit, gm/ID sweep

* ----------------------------------------------------------------------
* gmid_core.sp  gm/ID sweep of the self-cascoded array unit
* ----------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-16 chgtol=1e-19 reltol=1e-4
.temp 27

* ---- Sources -----------------------------------------------------------
Vs    s  0  1.8
Vg    g  0  1.2
Vd    d  0  0.45

* ---- Unit ----------------------------------------------------------------
XM1   mid  g  s  s  sky130_fd_pr__pfet_01v8  w=5  l=20  ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2   d    g  mid  s  sky130_fd_pr__pfet_01v8  w=5  l=2   ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- Sweeps ----------------------------------------------------------------
.control
set wr_singlescale
dc Vg 1.5 0.8 -0.002
let id = i(Vd)
let gm = -deriv(id)
let idgm = id / gm * 1e3
let vsg = 1.8 - v(g)
meas dc vsg_unit find vsg when id=7.94e-12
meas dc idgm_unit find idgm when id=7.94e-12
meas dc vmid_unit find v(mid) when id=7.94e-12
echo "vsg_unit_v = $&vsg_unit"
echo "id_over_gm_unit_mv = $&idgm_unit"
let vgop = 1.8 - vsg_unit
alter Vg dc = vgop
dc Vd 0.0 1.4 0.01
let idd = i(Vd) * 1e12
meas dc id_low find idd at=0.3
meas dc id_high find idd at=0.9
let rout_g = (0.9 - 0.3) / (id_low - id_high) * 1e3
echo "unit_current_at_0v3_pa = $&id_low"
echo "unit_current_at_0v9_pa = $&id_high"
echo "unit_rout_gohm = $&rout_g"
.endc
.end
