lumen_comparator residual offset after auto-zero, output sense and supply current

* ----------------------------------------------------------------------
* offset.sp  Residual offset, sense and reset current
* ----------------------------------------------------------------------

.include circuits/photodiode.spice

* ---- Parameters ------------------------------------------------------
.param iref    = 508p
.param rsupply = 100
.param rdrive  = 2k
.param islow   = 4p
.param ifast   = 16p
.param ipre    = 40p

* supply ramp, then the reference pin switched on
.param ramp    = 100u
.param iedge   = 10u

* Reset is held for 1.4 ms after the ramp, so the bias (start-up within
* 1 ms) and the auto-zero loop (about 10 us) settle before the first release.
.param settle  = 1.4m

* reset and integration phases, integration current held off for hold.
* The rising windows first pull the node about 3 mV down for pre, so that
* the flip is approached from below whatever the sign of the offset.
.param hold    = 20u
.param pre     = 100u
.param rel1    = {ramp + settle}
.param set2    = {rel1 + 0.8m}
.param rel2    = {set2 + 0.5m}
.param set3    = {rel2 + 2.2m}
.param rel3    = {set3 + 0.5m}
.param stop    = {rel3 + 0.7m}

* ---- Sources ---------------------------------------------------------
* Every node starts at 0 V with the supply (uic), so no operating point is
* solved and no figure rests on ngspice's transient fallback.
Vdd     vdd_src  0        pwl 0 0 {ramp} {vdd}
Rdd     vdd_src  vdd      {rsupply}
Vcmp    vdd      vdd_cmp  0
Vbias   vdd      vdd_bias 0
Vlogic  vdd      vdd_ff   0
Vsar    vdd      vdd_sar  0

* reference sink, on once the supply is up, because a sink into an unpowered
* diode would pull iref far below vss
Iref    iref     0  pwl 0 0 {ramp} 0 {ramp+iedge} {iref}
Cref    iref     0        1p

* reset pair as lumen_sar drives it: the phase flop (dfrtp_1) toggles rst_b
* at each clock edge, rel1, set2, rel2, set3 and rel3, behind the routed
* netlist's two clkbuf_2 stages, and an inv_1 makes rst. run holds the flop
* cleared (rst high) through the ramp. 200 ps clock edges through 2 kohm.
.param clk_hi  = 100u
Vclk    clk_src  0  pwl 0 0 {rel1} 0 {rel1+200p} {vdd} {rel1+clk_hi} {vdd} {rel1+clk_hi+200p} 0
+                   {set2} 0 {set2+200p} {vdd} {set2+clk_hi} {vdd} {set2+clk_hi+200p} 0
+                   {rel2} 0 {rel2+200p} {vdd} {rel2+clk_hi} {vdd} {rel2+clk_hi+200p} 0
+                   {set3} 0 {set3+200p} {vdd} {set3+clk_hi} {vdd} {set3+clk_hi+200p} 0
+                   {rel3} 0 {rel3+200p} {vdd} {rel3+clk_hi} {vdd} {rel3+clk_hi+200p} 0
Rclk    clk_src  clk      {rdrive}
Vrun    run_src  0  pwl 0 0 {rel1-clk_hi} 0 {rel1-clk_hi+200p} {vdd}
Rrun    run_src  run      {rdrive}
Vlow    low      0        0
Vhigh   high     vdd      0

* integration current: down slowly, then down and up slowly, then down and
* up four times faster
Iramp   0  node  pwl 0 0 {rel1+hold} 0 {rel1+hold+1u} {-islow} {set2} {-islow} {set2+1u} 0
+                    {rel2+hold} 0 {rel2+hold+1u} {-ipre} {rel2+hold+pre} {-ipre}
+                    {rel2+hold+pre+1u} {islow} {set3} {islow} {set3+1u} 0
+                    {rel3+hold} 0 {rel3+hold+1u} {-ipre} {rel3+hold+pre} {-ipre}
+                    {rel3+hold+pre+1u} {ifast}

* ---- Device under test -----------------------------------------------
Xcore   vdd 0 iref node az dump rst rst_b low low low low low low low
+       high high high high high high high  lumen_core
Xcmp    vdd_cmp 0 node az dump rst out nbias pbias  lumen_comparator
Xbias   vdd_bias 0 nbias pbias  lumen_bias

* ---- Reset drivers ---------------------------------------------------
Xtree   clk 0 0 vdd_sar vdd_sar clk_root  sky130_fd_sc_hd__clkbuf_2
Xleaf   clk_root 0 0 vdd_sar vdd_sar clk_leaf  sky130_fd_sc_hd__clkbuf_2
Xphase  clk_leaf rst run 0 0 vdd_sar vdd_sar rst_b  sky130_fd_sc_hd__dfrtp_1
Xrstinv rst_b 0 0 vdd_sar vdd_sar rst  sky130_fd_sc_hd__inv_1

* ---- Load ------------------------------------------------------------
Xpd     node  0  photodiode  iph=0
* the two kit cells that lumen_sar puts on cmp, each input on its active path
Xflop   low out high 0 0 vdd_ff vdd_ff flop_q  sky130_fd_sc_hd__edfxtp_1
Xoai    out low high 0 0 vdd_ff vdd_ff oai_out  sky130_fd_sc_hd__o21ai_0
* the logic inputs on rst_b in the routed netlist, other inputs held, and
* the extracted wire of rst_b, rst and the clock leaf with its other flops
Xrb1    low rst_b low 0 0 vdd_sar vdd_sar rb1  sky130_fd_sc_hd__nand3_1
Xrb2    low low rst_b low 0 0 vdd_sar vdd_sar rb2  sky130_fd_sc_hd__nand4b_1
Xrb3    rst_b low low 0 0 vdd_sar vdd_sar rb3  sky130_fd_sc_hd__nand3_1
Xrb4    rst_b low low 0 0 vdd_sar vdd_sar rb4  sky130_fd_sc_hd__a21oi_1
Xrb5    rst_b low low 0 0 vdd_sar vdd_sar rb5  sky130_fd_sc_hd__o21ai_0
Xrb6    rst_b low low 0 0 vdd_sar vdd_sar rb6  sky130_fd_sc_hd__a21oi_1
Xrb7    low low rst_b 0 0 vdd_sar vdd_sar rb7  sky130_fd_sc_hd__edfxtp_1
Cw_rstb rst_b    0        8.537f
Cw_rst  rst      0        1.013f
Cw_clk  clk      0        3.815f
Cw_root clk_root 0        4.163f
Cw_leaf clk_leaf 0        17f

* ---- Measures --------------------------------------------------------
.csparam vfinal = {vdd}
.csparam hold   = {hold}
.csparam pre    = {pre}
.csparam rel1   = {rel1}
.csparam set2   = {set2}
.csparam rel2   = {rel2}
.csparam set3   = {set3}
.csparam rel3   = {rel3}
.csparam stop   = {stop}

* Gear integration, which runs through the flip of out at ss where the
* trapezoidal rule once stopped. Both agree within 5 uV at every corner.
.options method=gear
.control
save node az out iref i(Vcmp) i(Vbias) i(Vlogic)
tran 1u $&stop uic
let half = vfinal / 2

* node before each release, and after the injection has settled
let at = rel1 - 1u
meas tran v_rest1 find v(node) at=$&at
let at = rel2 - 1u
meas tran v_rest2 find v(node) at=$&at
let at = rel3 - 1u
meas tran v_rest3 find v(node) at=$&at
let at = rel1 + hold
meas tran v_start1 find v(node) at=$&at
let at = rel2 + hold
meas tran v_start2 find v(node) at=$&at
let at = rel3 + hold
meas tran v_start3 find v(node) at=$&at
let injection_mv = (v_start2 - v_rest2) * 1000
echo "injection_mv = $&injection_mv"

* auto-zero settled before the first release: rest level against the last
let rest_shift_uv = (v_rest1 - v_rest3) * 1e6
echo "rest_shift_uv = $&rest_shift_uv"

* sense: out is low after the node has fallen, and ends high when it rises
meas tran out_end1 find v(out) at=$&set2
let low2 = rel2 + hold + pre
let low3 = rel3 + hold + pre
meas tran out_low2 find v(out) at=$&low2
meas tran out_low3 find v(out) at=$&low3
meas tran v_low2 find v(node) at=$&low2
meas tran v_low3 find v(node) at=$&low3
meas tran out_end2 find v(out) at=$&set3
meas tran out_end3 find v(out) at=$&stop

* flips, where a failed meas leaves the sentinel
let t_up2 = 0
let t_up3 = 0
meas tran t_up2 when v(out)=$&half rise=1 from=$&low2 to=$&set3
meas tran t_up3 when v(out)=$&half rise=1 from=$&low3 to=$&stop
let sense = (out_end1 lt half) and (out_low2 lt half) and (out_low3 lt half)
let sense = sense and (out_end2 gt half) and (out_end3 gt half)
let sense = sense and (t_up2 gt low2) and (t_up3 gt low3)

if sense
  meas tran v_flip2 find v(node) at=$&t_up2
  meas tran v_flip3 find v(node) at=$&t_up3

* rise from the released level needed to flip, extrapolated to zero rate
  let d_slow = v_flip2 - v_start2
  let d_fast = v_flip3 - v_start3
  let rate_slow = (v_flip2 - v_low2) / (t_up2 - low2)
  let rate_fast = (v_flip3 - v_low3) / (t_up3 - low3)
  let delay_us = (d_fast - d_slow) / (rate_fast - rate_slow) * 1e6
  let offset_mv = (d_slow - rate_slow * delay_us * 1e-6) * 1000
  let slow_mv = d_slow * 1000
  echo "offset_mv = $&offset_mv"
  echo "offset_slow_ramp_mv = $&slow_mv"
  echo "delay_us = $&delay_us"
else
  echo "sense check failed: out_end1 = $&out_end1, out_low2 = $&out_low2, out_low3 = $&out_low3, out_end2 = $&out_end2, out_end3 = $&out_end3"
end

* trip level and supply currents
let trip_mv = v_rest2 * 1000
echo "trip_mv = $&trip_mv"
let from = set2 + 200u
meas tran i_cmp_reset avg i(Vcmp) from=$&from to=$&rel2
meas tran i_ff_reset avg i(Vlogic) from=$&from to=$&rel2
let to = rel2 + 500u
meas tran i_cmp_cycle avg i(Vcmp) from=$&set2 to=$&to
meas tran i_ff_cycle avg i(Vlogic) from=$&set2 to=$&to
let reset_current_na = (i_cmp_reset + i_ff_reset) * 1e9
let operating_current_na = i_cmp_cycle * 1e9
let load_current_na = i_ff_cycle * 1e9
echo "reset_current_na = $&reset_current_na"
echo "operating_current_na = $&operating_current_na"
echo "load_current_na = $&load_current_na"

* bias current at the first release against the end, in percent
let to = rel1 - 1u
let from = to - 100u
meas tran i_bias_rel1 avg i(Vbias) from=$&from to=$&to
let from = stop - 100u
meas tran i_bias_end avg i(Vbias) from=$&from to=$&stop
let bias_current_na = i_bias_end * 1e9
let bias_settle_pct = (i_bias_rel1 / i_bias_end - 1) * 100
echo "bias_current_na = $&bias_current_na"
echo "bias_settle_pct = $&bias_settle_pct"

* shared mirror gate, still settling after the ramp with every leg on dump
meas tran v_iref1 find v(iref) at=$&rel1
meas tran v_iref2 find v(iref) at=$&stop
let iref_mv = v_iref2 * 1000
let iref_drift_mv = (v_iref2 - v_iref1) * 1000
echo "iref_mv = $&iref_mv"
echo "iref_drift_mv = $&iref_drift_mv"
.endc
.end
