lumen_bias start-up on a supply ramp

* ----------------------------------------------------------------------
* startup.sp  Bias start-up after a supply ramp
* ----------------------------------------------------------------------

* ---- Parameters ----------------------------------------------------------
.param settle = 6e-3
.csparam tstop   = {ramp + settle}
.csparam tstep   = {max(ramp/20000, 1e-6)}
.csparam tmax    = {max(ramp/20000, 1e-6)}
.csparam vfinal  = {vdd}

* ---- Sources -------------------------------------------------------------
* starts from vdd = 0 with every node at 0, so no initial condition is given
Vdd    vdd_src  0      pwl 0 0 {ramp} {vdd}
Rdd    vdd_src  vdd    100
Vss    vss      0      0

* ---- Device under test ---------------------------------------------------
Xdut   vdd  vss  nbias  pbias  lumen_bias

* ---- Load ----------------------------------------------------------------
* comparator mirror gates (tails and loads) with their drains at the far rail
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
Cw_nbias  nbias  vss  20f
Cw_pbias  pbias  vss  20f

* ---- Probe ---------------------------------------------------------------
* one more consumer copy of nbias, its drain current read through Vprobe
Vprobe  vdd    probe  0
XMprobe probe  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Measures ------------------------------------------------------------
.control
save v(vdd) i(vprobe)
tran $&tstep $&tstop 0 $&tmax
write startup.raw v(vdd) i(vprobe)

* final current, averaged over the last millisecond
let tfrom = tstop - 1e-3
meas tran ifinal avg i(vprobe) from=$&tfrom to=$&tstop

* A failed meas keeps its old value, so each result is seeded first and the
* figure is printed only when both times were found and the bias is alive.
let t95  = -1
let tset = -1
meas tran t95 when v(vdd)=$&vfinal*0.95 rise=1
let error = abs(i(vprobe)/ifinal - 1)
meas tran tset when error=0.05 cross=last

let ifinal_na = ifinal*1e9
echo "ib_final_na = $&ifinal_na"
if ifinal > 2.5e-9
  if t95 > 0
    if tset > 0
      let startup = (tset - t95)*1e3
      if startup < 0
        let startup = 0
      end
      echo "startup_ms = $&startup"
    end
  end
end
.endc
.end
