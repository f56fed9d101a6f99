lumen_core leg headroom with the node at the top of its swing

* ----------------------------------------------------------------------
* headroom.sp  Leg saturation margins at trip plus 167 mV
* ----------------------------------------------------------------------

.include circuits/photodiode.spice

* ---- Parameters ----------------------------------------------------------
.param iref  = 508p
.param swing = 0.167

* ---- Sources -------------------------------------------------------------
Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      10
Iref    iref     0        {iref}
Cref    iref     0        1p

* every leg and the pedestal on the node, reset closed for the first solve
Vrst    rst      0        {vdd}
Vrstb   rst_b    0        0
Vlow    low      0        0
Vhigh   high     vdd      0

* node probe: open while the first stage sets the trip level, then closed
Vforce  force    0        0
Rforce  force    node     1e18

* ---- Device under test ---------------------------------------------------
Xcore   vdd 0 iref node az dump rst rst_b high high high high high high high
+       low low low low low low low  lumen_core
Xcmp    vdd 0 node az dump rst out nbias pbias  lumen_comparator
Xbias   vdd 0 nbias pbias  lumen_bias

* ---- Load ----------------------------------------------------------------
Xpd     node  0  photodiode  iph=0
Xflop   low out high 0 0 vdd vdd flop_q  sky130_fd_sc_hd__edfxtp_1
Xoai    out low high 0 0 vdd vdd oai_out  sky130_fd_sc_hd__o21ai_0

* ---- Measures ------------------------------------------------------------
.csparam swing = {swing}

.control
op
let trip = v(node)
let level = trip + swing
set level = "$&level"
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* node held at the largest imbalance above trip, reset open
alter Vforce dc = $level
alter Rforce = 1
alter Vrst dc = 0
alter Vrstb dc = $&v(vdd)
op
let node_mv = v(node) * 1000
let iref_mv = v(iref) * 1000
let diode_vsg_mv = (v(vdd) - v(iref)) * 1000
echo "node_mv = $&node_mv"
echo "iref_mv = $&iref_mv"
echo "diode_vsg_mv = $&diode_vsg_mv"

* MSB unit: source-side (a) and drain-side (b) devices
let vsd_a = (v(vdd) - v(xcore.l5u0_m)) * 1000
let vsd_b = (v(xcore.l5u0_m) - v(xcore.leg5)) * 1000
let vdsat_a = abs(@m.xcore.xl5u0a.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vdsat_b = abs(@m.xcore.xl5u0b.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let unit_vsd = (v(vdd) - v(xcore.leg5)) * 1000
echo "msb_a_vsd_mv = $&vsd_a"
echo "msb_a_vdsat_mv = $&vdsat_a"
echo "msb_b_vsd_mv = $&vsd_b"
echo "msb_b_vdsat_mv = $&vdsat_b"
echo "msb_unit_vsd_mv = $&unit_vsd"

* margin of each leg's first unit, drain-side device
foreach leg 0 1 2 3 4 5
  let vsd = (v(xcore.l{$leg}u0_m) - v(xcore.leg{$leg})) * 1000
  let vdsat = abs(@m.xcore.xl{$leg}u0b.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  let margin = vsd - vdsat
  echo "leg{$leg}_margin_mv = $&margin"
end

* pedestal: the lower of its two series units
let vsd = (v(xcore.hu1_m) - v(xcore.legh)) * 1000
let vdsat = abs(@m.xcore.xhu1b.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vsd - vdsat
echo "legh_margin_mv = $&margin"
.endc
.end
