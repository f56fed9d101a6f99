lumen_comparator residual offset after auto-zero, output sense and supply current

* ----------------------------------------------------------------------
* offset.sp  Residual offset, sense and reset current
* ----------------------------------------------------------------------

.include circuits/photodiode.spice

* ---- Parameters ------------------------------------------------------
.param iref    = 508p
.param rdrive  = 2k
.param edge    = 5n
.param ibias   = 5n
.param islow   = 4p
.param ifast   = 16p

* reset and integration phases, integration current held off for hold
.param hold    = 20u
.param rel1    = 0.3m
.param set2    = 1.1m
.param rel2    = 1.6m
.param set3    = 2.4m
.param rel3    = 2.9m
.param stop    = 3.3m

* ---- Sources ---------------------------------------------------------
Vdd     vdd      0        {vdd}
Vcmp    vdd      vdd_cmp  0
Vlogic  vdd      vdd_ff   0
Iref    iref     0        {iref}

* bench bias reference, the interface devices fed from high impedance
Inb     vdd      nbias    {ibias}
XMnb    nbias    nbias    0      0    sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb     pbias    0        {ibias}
XMpb    pbias    pbias    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset pair as the logic drives it: low during rel1..set2, rel2..set3, rel3..
Vrst    rst_src  0  pwl 0 {vdd} {rel1} {vdd} {rel1+edge} 0 {set2} 0 {set2+edge} {vdd}
+                   {rel2} {vdd} {rel2+edge} 0 {set3} 0 {set3+edge} {vdd} {rel3} {vdd} {rel3+edge} 0
Rrst    rst_src  rst      {rdrive}
Vrstb   rstb_src 0  pwl 0 0 {rel1} 0 {rel1+edge} {vdd} {set2} {vdd} {set2+edge} 0
+                   {rel2} 0 {rel2+edge} {vdd} {set3} {vdd} {set3+edge} 0 {rel3} 0 {rel3+edge} {vdd}
Rrstb   rstb_src rst_b    {rdrive}
Vlow    low      0        0
Vhigh   high     0        {vdd}

* integration current: down slowly, up slowly, up four times faster
Iramp   0  node  pwl 0 0 {rel1+hold} 0 {rel1+hold+1u} {-islow} {set2} {-islow} {set2+1u} 0
+                    {rel2+hold} 0 {rel2+hold+1u} {islow} {set3} {islow} {set3+1u} 0
+                    {rel3+hold} 0 {rel3+hold+1u} {ifast}

* ---- Device under test -----------------------------------------------
Xcore   vdd 0 iref node az dump rst rst_b low low low low low low low
+       high high high high high high high  lumen_core
Xcmp    vdd_cmp 0 node az dump rst out nbias pbias  lumen_comparator

* ---- Load ------------------------------------------------------------
Xpd     node  0  photodiode  iph=0
* the two kit cells that lumen_sar puts on cmp, each input on its active path
Xflop   low out high 0 0 vdd_ff vdd_ff flop_q  sky130_fd_sc_hd__edfxtp_1
Xoai    out low high 0 0 vdd_ff vdd_ff oai_out  sky130_fd_sc_hd__o21ai_0

* ---- Measures --------------------------------------------------------
.csparam hold = {hold}
.csparam rel1 = {rel1}
.csparam set2 = {set2}
.csparam rel2 = {rel2}
.csparam set3 = {set3}
.csparam rel3 = {rel3}
.csparam stop = {stop}

.control
save node az out high i(Vcmp) i(Vlogic)
tran 1u $&stop
let half = v(high)[0] / 2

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

* sense: out stays low while the node falls, and ends high when it rises
let from = rel1 + hold
meas tran out_down max v(out) from=$&from to=$&set2
meas tran out_end2 find v(out) at=$&set3
meas tran out_end3 find v(out) at=$&stop

* flips, where a failed meas leaves the sentinel
let t_up2 = 0
let t_up3 = 0
meas tran t_up2 when v(out)=$&half rise=1 from=$&rel2 to=$&set3
meas tran t_up3 when v(out)=$&half rise=1 from=$&rel3 to=$&stop
let sense = (out_down lt half) and (out_end2 gt half) and (out_end3 gt half)
let sense = sense and (t_up2 gt rel2 + hold) and (t_up3 gt rel3 + hold)

if sense
  meas tran v_flip2 find v(node) at=$&t_up2
  meas tran v_flip3 find v(node) at=$&t_up3

* ramp needed to flip, extrapolated to zero rate (fast ramp = 4 x slow)
  let d_slow = v_flip2 - v_start2
  let d_fast = v_flip3 - v_start3
  let offset_mv = (4 * d_slow - d_fast) / 3 * 1000
  let rate_slow = d_slow / (t_up2 - rel2 - hold)
  let rate_fast = d_fast / (t_up3 - rel3 - hold)
  let delay_us = (d_fast - d_slow) / (rate_fast - rate_slow) * 1e6
  let slow_mv = d_slow * 1000
  echo "offset_mv = $&offset_mv"
  echo "offset_slow_ramp_mv = $&slow_mv"
  echo "delay_us = $&delay_us"
else
  echo "sense check failed: out_down = $&out_down, out_end2 = $&out_end2, out_end3 = $&out_end3"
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
.endc
.end
