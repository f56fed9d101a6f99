lumen array settling after a supply ramp, every leg to the dump

* ----------------------------------------------------------------------
* settling.sp  Shared gate settling after power-up
* ----------------------------------------------------------------------

.include circuits/photodiode.spice

* ---- Parameters ----------------------------------------------------------
.param iref   = 508p
.param ramp   = 1e-4
.param settle = 200m
.param rdrive = 2k
.csparam tstop  = {ramp + settle}
.csparam tstep  = {ramp/50}
.csparam vfinal = {vdd}

* ---- Sources -------------------------------------------------------------
* starts from vdd = 0 with every node at 0, so no initial condition is given
Vdd     vdd_src  0        pwl 0 0 {ramp} {vdd}
Rdd     vdd_src  vdd      100

* Reference sink, with the pin's capacitance. The sink is a self-cascoded
* kit NMOS mirror, because an ideal source pulls the unpowered pin to
* -0.6 V and leaves the shared gate already biased when vdd rises.
Ibench  0        nref     {iref}
XMrefa  nref_m   nref     0       0  sky130_fd_pr__nfet_01v8  w=2  l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrefb  nref     nref     nref_m  0  sky130_fd_pr__nfet_01v8  w=2  l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsinka sink_m   nref     0       0  sky130_fd_pr__nfet_01v8  w=2  l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsinkb iref     nref     sink_m  0  sky130_fd_pr__nfet_01v8  w=2  l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
Cref    iref     0        1p

* en and clk held low by the chip's logic, so the SAR rests in idle
Ven     en_src   0        0
Ren     en_src   en       {rdrive}
Vclk    clk_src  0        0
Rclk    clk_src  clk      {rdrive}

* ---- Device under test ---------------------------------------------------
* The dump current of every leg is read through Vdump, between the core
* and the comparator's replica that holds the dump level.
Xcore   vdd 0 iref node az dump_core rst rst_b selh sel0 sel1 sel2 sel3 sel4 sel5
+       selh_b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5  lumen_core
Vdump   dump_core  dump   0
Xcmp    vdd 0 node az dump rst cmp nbias pbias  lumen_comparator
Xbias   vdd 0 nbias pbias  lumen_bias
Xsar    vdd 0 clk en cmp rst rst_b selh sel0 sel1 sel2 sel3 sel4 sel5
+       selh_b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5
+       code0 code1 code2 code3 code4 code5 valid  lumen_sar

* ---- Load ----------------------------------------------------------------
Xpd     node     0        photodiode  iph=0
Cl0     code0    0        5f
Cl1     code1    0        5f
Cl2     code2    0        5f
Cl3     code3    0        5f
Cl4     code4    0        5f
Cl5     code5    0        5f
Clv     valid    0        5f

* ---- Measures ------------------------------------------------------------
* Gear integration, because under the trapezoidal rule i(vdump) rings
* point to point by 8 % of its value at the 50 us steps of the tail.
.options klu method=gear
.control
save v(vdd) v(iref) i(vdump)
tran $&tstep $&tstop 0 50u
write settling.raw v(vdd) v(iref) i(vdump)

* final current, averaged over the last 10 ms
let tfrom = tstop - 10e-3
meas tran ifinal avg i(vdump) from=$&tfrom to=$&tstop

* A failed meas keeps its old value, so each result is seeded first.
let t95  = -1
let tset = -1
meas tran t95 when v(vdd)=$&vfinal*0.95 rise=1
let error = abs(i(vdump)/ifinal - 1)
meas tran tset when error=0.005 cross=last

let ifinal_pa = ifinal*1e12
echo "idump_final_pa = $&ifinal_pa"
if t95 > 0
  if tset > 0
    let settling = (tset - t95)*1e3
    echo "settle_ms = $&settling"
  end
end
.endc
.end
