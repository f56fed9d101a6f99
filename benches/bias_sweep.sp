lumen_bias current against a slow supply sweep, up and down

* ----------------------------------------------------------------------
* bias_sweep.sp  Bias current over a DC sweep of vdd
* ----------------------------------------------------------------------

* ---- Sources -------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vss    vss  0  0

* ---- Device under test ---------------------------------------------------
Xdut   vdd  vss  nbias  pbias  lumen_bias

* ---- Load ----------------------------------------------------------------
* comparator mirror gates, as in the start-up bench
XLN1   vdd    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2   vdd    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN3   vdd    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4   vdd    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN5   vdd    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN6   vdd    nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP2   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP3   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP5   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP6   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP7   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP8   vss    pbias  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Probe ---------------------------------------------------------------
Vprobe  vdd    probe  0
XMprobe probe  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Measures ------------------------------------------------------------
* Each step starts from the last one, so a sweep up from 0 V stays in the
* zero-current state unless the start-up lifts it.
.csparam vtop = {vdd}
.control
dc Vdd 0 $&vtop 0.01
let ib = i(vprobe) * 1e9
meas dc ib_up_1v5_na find ib at=1.5
meas dc ib_up_top_na find ib at=$&vtop
dc Vdd $&vtop 0 -0.01
let ib = i(vprobe) * 1e9
meas dc ib_down_1v5_na find ib at=1.5
meas dc ib_down_top_na find ib at=$&vtop
.endc
.end
