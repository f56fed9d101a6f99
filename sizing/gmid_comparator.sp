gm/ID sweep of the comparator devices, nfet_01v8 and pfet_01v8 at w=2

* ----------------------------------------------------------------------
* gmid_comparator.sp  gm/ID sweep for the comparator stages
* ----------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-16 chgtol=1e-19 reltol=1e-4
.temp 27

* ---- Parameters ------------------------------------------------------
* drain bias of the input device at its trip point, and of the load
.param vds_n = 0.45
.param vsd_p = 1.35

* ---- Sources ---------------------------------------------------------
Vgn   gn   0  0.4
Vdn   dn   0  {vds_n}
Vsp   sp   0  1.8
Vgp   gp   0  1.4
Vdp   dp   0  {1.8 - vsd_p}

* ---- Devices ---------------------------------------------------------
XN2  dn  gn  0   0   sky130_fd_pr__nfet_01v8  w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4  dn  gn  0   0   sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8  dn  gn  0   0   sky130_fd_pr__nfet_01v8  w=2  l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2  dp  gp  sp  sp  sky130_fd_pr__pfet_01v8  w=2  l=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4  dp  gp  sp  sp  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
XP8  dp  gp  sp  sp  sky130_fd_pr__pfet_01v8  w=2  l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Sweep -----------------------------------------------------------
.control
set noaskquit

* A failed meas keeps its old value, so every figure is seeded with -1.

* nfet, gate swept at fixed drain
save @m.xn2.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds]
save @m.xn4.msky130_fd_pr__nfet_01v8[id] @m.xn4.msky130_fd_pr__nfet_01v8[gm] @m.xn4.msky130_fd_pr__nfet_01v8[gds]
save @m.xn8.msky130_fd_pr__nfet_01v8[id] @m.xn8.msky130_fd_pr__nfet_01v8[gm] @m.xn8.msky130_fd_pr__nfet_01v8[gds]
save @m.xp2.msky130_fd_pr__pfet_01v8[id] @m.xp2.msky130_fd_pr__pfet_01v8[gm] @m.xp2.msky130_fd_pr__pfet_01v8[gds]
save @m.xp4.msky130_fd_pr__pfet_01v8[id] @m.xp4.msky130_fd_pr__pfet_01v8[gm] @m.xp4.msky130_fd_pr__pfet_01v8[gds]
save @m.xp8.msky130_fd_pr__pfet_01v8[id] @m.xp8.msky130_fd_pr__pfet_01v8[gm] @m.xp8.msky130_fd_pr__pfet_01v8[gds]
save gn gp
dc Vgn 0.1 0.8 0.002

foreach length 2 4 8
  let id   = abs(@m.xn{$length}.msky130_fd_pr__nfet_01v8[id])
  let gm   = @m.xn{$length}.msky130_fd_pr__nfet_01v8[gm]
  let gds  = @m.xn{$length}.msky130_fd_pr__nfet_01v8[gds]
  let gmid = gm / id
  let av   = gm / gds
  let vgs = -1
  let gmid5 = -1
  let av5 = -1
  let gds5 = -1
  meas dc vgs when id=5e-9
  meas dc gmid5 find gmid when id=5e-9
  meas dc av5 find av when id=5e-9
  meas dc gds5 find gds when id=5e-9
  let gds5 = gds5 * 1e9
  echo "nfet_l{$length}_vgs_5na_v = $&vgs"
  echo "nfet_l{$length}_gmid_5na = $&gmid5"
  echo "nfet_l{$length}_gmgds_5na = $&av5"
  echo "nfet_l{$length}_gds_5na_ns = $&gds5"
end
let nut_mv = 1000 / gmid5
echo "nfet_l8_nut_mv = $&nut_mv"

* pfet, gate swept from the supply side at fixed drain
dc Vgp 1.7 0.4 -0.002
foreach length 2 4 8
  let id   = abs(@m.xp{$length}.msky130_fd_pr__pfet_01v8[id])
  let gm   = @m.xp{$length}.msky130_fd_pr__pfet_01v8[gm]
  let gds  = @m.xp{$length}.msky130_fd_pr__pfet_01v8[gds]
  let vsg  = 1.8 - v(gp)
  let gmid = gm / id
  let av   = gm / gds
  let vsg5 = -1
  let gmid5 = -1
  let av5 = -1
  let gds5 = -1
  meas dc vsg5 find vsg when id=5e-9
  meas dc gmid5 find gmid when id=5e-9
  meas dc av5 find av when id=5e-9
  meas dc gds5 find gds when id=5e-9
  let gds5 = gds5 * 1e9
  echo "pfet_l{$length}_vsg_5na_v = $&vsg5"
  echo "pfet_l{$length}_gmid_5na = $&gmid5"
  echo "pfet_l{$length}_gmgds_5na = $&av5"
  echo "pfet_l{$length}_gds_5na_ns = $&gds5"
end
.endc
.end
