* ----------------------------------------------------------------------
* lumen_comparator.spice  Auto-zeroed two-stage subthreshold comparator
* ----------------------------------------------------------------------
.subckt lumen_comparator vdd vss node az dump rst out nbias pbias

* ---- First stage -------------------------------------------------------
* l=8 for gain, gm/gds = 250 at 5 nA against 180 at l=4
XM1a  az     node   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM1b  az     node   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2a  az     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2b  az     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- Dump replica ------------------------------------------------------
* first stage with input tied to output, so dump rests at the trip point
XM3a  dump   dump   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM3b  dump   dump   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM4a  dump   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM4b  dump   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- Second stage ------------------------------------------------------
* same current density as the first stage, so it trips at the first
* stage's resting output. Narrow input for a small load on az, and a load
* of four stacked units for a quarter of the unit current.
XM5   s2     az     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=8     ad=0.145  as=0.145  pd=1.58   ps=1.58
XM6a  s2     pbias  s2a    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6b  s2a    pbias  s2b    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6c  s2b    pbias  s2c    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6d  s2c    pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* s2 is held low during reset, so the output stage rests at a rail
XM7   s2     rst    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---- Output stage, starved inverter ------------------------------------
XM8a  xp     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM8b  xp     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM9   x      s2     xp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM10  x      s2     xn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM11a xn     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM11b xn     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- Output stage, keeper ----------------------------------------------
* 5 nA against the inverter's 10 nA: hysteresis that s2 can always overturn
XM12  kp     pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM13  x      out    kp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM14  x      out    kn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM15  kn     nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- Output driver, NOR with rst ---------------------------------------
* long pull-up keeps the crowbar below 1 uA while x crosses mid-rail
XM16  op     rst    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM17  out    x      op     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM18  out    x      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM19  out    rst    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---- Wire loads (estimate) ---------------------------------------------
* removed once the block is drawn and extracted
Cw_az     az     vss  5f
Cw_s2     s2     vss  2f
Cw_x      x      vss  2f
Cw_out    out    vss  5f
Cw_pbias  pbias  vss  10f
Cw_nbias  nbias  vss  5f

.ends lumen_comparator
