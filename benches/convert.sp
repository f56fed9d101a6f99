lumen whole-circuit conversion at one photocurrent

* ----------------------------------------------------------------------
* convert.sp  One conversion of the whole IP
* ----------------------------------------------------------------------

.include circuits/lumen.spice
.include circuits/photodiode.spice

* ---- Parameters ----------------------------------------------------------
.param iref = 508p
.param period = 0.5m
.param edge = 20n

* ---- Sources -------------------------------------------------------------
Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      10

* reference sink, with the pin's capacitance
Iref    iref     0        {iref}
Cref    iref     0        1p

* clock and enable from the chip's logic, through its output impedance
Vclk    clk_src  0        pulse 0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period}
Rclk    clk_src  clk      2k
Ven     en_src   0        pwl 0 0 0.1m 0 {0.1m+edge} {vdd}
Ren     en_src   en       2k

* ---- Device under test ---------------------------------------------------
Xlumen  vdd 0 pd iref clk en code0 code1 code2 code3 code4 code5 valid  lumen
Xpd     pd  0  photodiode  iph={iph}

* ---- Load ----------------------------------------------------------------
* each output drives a register input of the chip and its wire
Cl0     code0    0        5f
Cl1     code1    0        5f
Cl2     code2    0        5f
Cl3     code3    0        5f
Cl4     code4    0        5f
Cl5     code5    0        5f
Clv     valid    0        5f

* ---- Measures ------------------------------------------------------------
.control
save v(valid) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(pd) v(clk)
tran 2u 8.2m
write convert.raw v(valid) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(pd) v(clk)
.endc
.end
