lumen node leakage at code 0 with no photocurrent

* ----------------------------------------------------------------------
* leakage.sp  Net current into the node at code 0
* ----------------------------------------------------------------------

.include circuits/photodiode.spice

* ---- Parameters ----------------------------------------------------------
.param iref = 508p
.param rdrive = 2k

* ---- Sources -------------------------------------------------------------
Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      10
Iref    iref     0        {iref}
Cref    iref     0        1p

* reset and select lines as the logic drives them, every leg to dump
Vrst    rst_src  0        {vdd}
Rrst    rst_src  rst      {rdrive}
Vrstb   rstb_src 0        0
Rrstb   rstb_src rst_b    {rdrive}
Vlow    low      0        0
Vhigh   high     0        {vdd}

* node probe: open while the first stage sets the trip level, then closed
Vforce  force    0        0
Rforce  force    node     1e18

* ---- Device under test ---------------------------------------------------
Xcore   vdd 0 iref node az dump rst rst_b low low low low low low low
+       high high high high high high high  lumen_core
Xcmp    vdd 0 node az dump rst out nbias pbias  lumen_comparator
Xbias   vdd 0 nbias pbias  lumen_bias

* ---- Load ----------------------------------------------------------------
Xpd     node  0  photodiode  iph=0
* the two kit cells that lumen_sar puts on cmp, each input on its active path
Xflop   low out high 0 0 vdd vdd flop_q  sky130_fd_sc_hd__edfxtp_1
Xoai    out low high 0 0 vdd vdd oai_out  sky130_fd_sc_hd__o21ai_0

* ---- Measures ------------------------------------------------------------
.control
op
let trip = v(node)
set trip = "$&trip"
echo "trip_v = $trip"

* hold the node at its trip level and open the reset switch
alter Vforce dc = $trip
alter Rforce = 1
alter Vrst dc = 0
alter Vrstb dc = $&v(high)
op
let leak = abs(i(Vforce)) * 1e12
let into = i(Vforce) * 1e12
echo "net_into_node_pa = $&into"
echo "leak_pa = $&leak"
.endc
.end
