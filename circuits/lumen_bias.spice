* ----------------------------------------------------------------------
* lumen_bias.spice  Beta-multiplier bias with current-sensing start-up
* ----------------------------------------------------------------------
.subckt lumen_bias vdd vss nbias pbias

* ---- Mirror ------------------------------------------------------------
* interface devices, 5 nA each at gm/ID = 26 (weak inversion)
XMP1   pbias   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2   nbias   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1   nbias   nbias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Degenerated side, K = 4 -------------------------------------------
* four copies of the diode so that Vx = n*UT*ln(4), about 45 mV at 27 C
XMN2A  pbias   nbias  x      vss  sky130_fd_pr__nfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B  pbias   nbias  x      vss  sky130_fd_pr__nfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C  pbias   nbias  x      vss  sky130_fd_pr__nfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D  pbias   nbias  x      vss  sky130_fd_pr__nfet_01v8  w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Resistor, 11 Mohm -------------------------------------------------
* 325 ohm/sq poly, 20 stripes of 0.35 x 550 um. The 2 kohm/sq poly was
* dropped, because its voltage-dependent model overflowed in long whole-
* circuit transients. A triode NMOS in its place halved the current from
* 0 to 70 C.
XR1    x       r1     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR2    r1      r2     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR3    r2      r3     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR4    r3      r4     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR5    r4      r5     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR6    r5      r6     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR7    r6      r7     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR8    r7      r8     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR9    r8      r9     vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR10   r9      r10    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR11   r10     r11    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR12   r11     r12    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR13   r12     r13    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR14   r13     r14    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR15   r14     r15    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR16   r15     r16    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR17   r16     r17    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR18   r17     r18    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR19   r18     r19    vss  sky130_fd_pr__res_high_po  w=0.35  l=550
XR20   r19     vss    vss  sky130_fd_pr__res_high_po  w=0.35  l=550

* ---- Start-up ----------------------------------------------------------
* The native device sinks 3 to 400 pA with its gate at its source, which
* holds sense low while no bias current flows. One mirror unit (5 nA) then
* lifts sense to vdd and shuts the injector off.
XMS1   sense   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8       w=2     l=4   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2   sense   vss    vss    vss  sky130_fd_pr__nfet_05v0_nvt   w=0.42  l=20  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3   nbias   sense  vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds sense near vss while vdd ramps fast, against the injector's gate
* capacitance to its well
XCS    sense   vss    sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ---- Wire load (estimate) ------------------------------------------------
* removed once the block is drawn and extracted
Cw_nbias  nbias  vss  5f
Cw_pbias  pbias  vss  5f
Cw_x      x      vss  5f

.ends lumen_bias
