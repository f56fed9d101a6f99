lumen integration node capacitance with the comparator attached

* ----------------------------------------------------------------------
* node_cap.sp  Node capacitance at the trip level
* ----------------------------------------------------------------------

.include circuits/photodiode.spice

* ---- Parameters ------------------------------------------------------
.param iref    = 508p
.param itest   = 100p
.param rdrive  = 2k
.param edge    = 5n

* From the operating point, because the shared gate settles for tens of ms
* after a supply ramp. Four windows: legs at dump without and with the test current, then the
* MSB leg on the node with its current less and more half the test current
.param rel1    = 0.3m
.param set2    = 0.8m
.param rel2    = 1.1m
.param set3    = 1.6m
.param rel3    = 1.9m
.param set4    = 2.4m
.param rel4    = 2.7m
.param stop    = 3.2m
.param imsb    = {iref/2}

* ---- Sources ---------------------------------------------------------
Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      10
Iref    iref     0        {iref}
Cref    iref     0        1p

Vrst    rst_src  0  pwl 0 {vdd} {rel1} {vdd} {rel1+edge} 0 {set2} 0 {set2+edge} {vdd}
+                   {rel2} {vdd} {rel2+edge} 0 {set3} 0 {set3+edge} {vdd}
+                   {rel3} {vdd} {rel3+edge} 0 {set4} 0 {set4+edge} {vdd}
+                   {rel4} {vdd} {rel4+edge} 0
Rrst    rst_src  rst      {rdrive}
Vrstb   rstb_src 0  pwl 0 0 {rel1} 0 {rel1+edge} {vdd} {set2} {vdd} {set2+edge} 0
+                   {rel2} 0 {rel2+edge} {vdd} {set3} {vdd} {set3+edge} 0
+                   {rel3} 0 {rel3+edge} {vdd} {set4} {vdd} {set4+edge} 0
+                   {rel4} 0 {rel4+edge} {vdd}
Rrstb   rstb_src rst_b    {rdrive}

* MSB leg to the node in the reset cycle after the second window
Vsel5   sel5_src 0  pwl 0 0 {set3+10u} 0 {set3+10u+edge} {vdd}
Rsel5   sel5_src sel5     {rdrive}
Vselb5  selb5_src 0 pwl 0 {vdd} {set3+10u} {vdd} {set3+10u+edge} 0
Rselb5  selb5_src sel_b5  {rdrive}
Vlow    low      0        0
Vhigh   high     vdd      0

* test current out of the node
Itest   node     0  pwl 0 0 {rel2} 0 {rel2+1u} {itest} {set3} {itest} {set3+1u} {imsb+itest/2}
+                   {set4} {imsb+itest/2} {set4+1u} {imsb-itest/2}

* ---- Device under test -----------------------------------------------
Xcore   vdd 0 iref node az dump rst rst_b low low low low low low sel5
+       high high high high high high sel_b5  lumen_core
Xcmp    vdd 0 node az dump rst out nbias pbias  lumen_comparator
Xbias   vdd 0 nbias pbias  lumen_bias

* ---- Load ------------------------------------------------------------
Xpd     node  0  photodiode  iph=0
Xflop   low out high 0 0 vdd vdd flop_q  sky130_fd_sc_hd__edfxtp_1
Xoai    out low high 0 0 vdd vdd oai_out  sky130_fd_sc_hd__o21ai_0

* ---- Measures --------------------------------------------------------
.csparam rel1  = {rel1}
.csparam rel2  = {rel2}
.csparam rel3  = {rel3}
.csparam rel4  = {rel4}
.csparam itest = {itest}
.csparam stop  = {stop}

* Each slope is taken from 50 us after its release, once the injection of
* the reset switch has settled, over 400 us.
.control
save node
tran 1u $&stop 0 2u
let from = rel1 + 50u
let to = from + 400u
meas tran v_from1 find v(node) at=$&from
meas tran v_to1 find v(node) at=$&to
let from = rel2 + 50u
let to = from + 400u
meas tran v_from2 find v(node) at=$&from
meas tran v_to2 find v(node) at=$&to
let from = rel3 + 50u
let to = from + 400u
meas tran v_from3 find v(node) at=$&from
meas tran v_to3 find v(node) at=$&to
let from = rel4 + 50u
let to = from + 400u
meas tran v_from4 find v(node) at=$&from
meas tran v_to4 find v(node) at=$&to
meas tran v_trip find v(node) at=$&rel2

let slope1 = (v_to1 - v_from1) / 400u
let slope2 = (v_to2 - v_from2) / 400u
let slope3 = (v_to3 - v_from3) / 400u
let slope4 = (v_to4 - v_from4) / 400u
let node_cap_pf = itest / (slope1 - slope2) * 1e12
let node_cap_msb_pf = itest / (slope4 - slope3) * 1e12
let trip_mv = v_trip * 1000
echo "node_cap_pf = $&node_cap_pf"
echo "node_cap_msb_pf = $&node_cap_msb_pf"
echo "trip_mv = $&trip_mv"
.endc
.end
