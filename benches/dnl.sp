lumen_core leg currents for array DNL and gain

* ----------------------------------------------------------------------
* dnl.sp  Leg currents with node and dump at the trip level
* ----------------------------------------------------------------------

* the core's own configuration lists no comparator
.include circuits/lumen_comparator.spice

* ---- Parameters ----------------------------------------------------------
.param iref = 508p

* ---- Sources -------------------------------------------------------------
Vdd     vdd      0       {vdd}
Iref    iref     0       {iref}
Cpin    iref     0       1p

* node and dump held at the trip level, each through its own ammeter
Vnode   node     0       0.45
Vdump   dump     0       0.45
Vaz     az       0       0.45

* select lines, all legs to dump
Vrst    rst      0       0
Vrstb   rst_b    0       {vdd}
Vselh   selh     0       0
Vselbh  selh_b   0       {vdd}
Vsel0   sel0     0       0
Vsel1   sel1     0       0
Vsel2   sel2     0       0
Vsel3   sel3     0       0
Vsel4   sel4     0       0
Vsel5   sel5     0       0
Vselb0  sel_b0   0       {vdd}
Vselb1  sel_b1   0       {vdd}
Vselb2  sel_b2   0       {vdd}
Vselb3  sel_b3   0       {vdd}
Vselb4  sel_b4   0       {vdd}
Vselb5  sel_b5   0       {vdd}

* ---- Device under test ---------------------------------------------------
Xcore   vdd 0 iref node az dump rst rst_b selh sel0 sel1 sel2 sel3 sel4 sel5
+       selh_b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5  lumen_core

* ---- Trip level ----------------------------------------------------------
* a comparator in unity feedback with its output stage clamped, as in
* reset, on a bench bias of 5 nA
Xcmp    vdd 0 trip trip trip_dump vdd cmp_out nbias pbias  lumen_comparator
Inb     vdd      nbias   5n
XMnb    nbias    nbias   0      0    sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb     pbias    0       5n
XMpb    pbias    pbias   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2  l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Measures ------------------------------------------------------------
.control
* The first solve can fall back to a transient operating point at ss with
* mismatch, which leaves the trip level off by up to 0.4 V, so the level is
* taken from a second solve.
op
let trip = v(trip)
set trip = "$&trip"
alter Vnode dc = $trip
alter Vdump dc = $trip
alter Vaz dc = $trip
op
let trip = v(trip)
set trip = "$&trip"
echo "trip_v = $trip"
alter Vnode dc = $trip
alter Vdump dc = $trip
alter Vaz dc = $trip

op
let trip_shift_mv = (v(trip) - $trip) * 1000
echo "trip_shift_mv = $&trip_shift_mv"
let high = v(vdd)
let base = i(Vnode)
set high = "$&high"
set base = "$&base"

* one leg at a time into the node, its pair to dump
foreach leg h 0 1 2 3 4 5
  alter vsel$leg dc = $high
  alter vselb$leg dc = 0
  op
  let current = (i(Vnode) - $base) * 1e12
  echo "leg{$leg}_pa = $&current"
  alter vsel$leg dc = 0
  alter vselb$leg dc = $high
end
.endc
.end
