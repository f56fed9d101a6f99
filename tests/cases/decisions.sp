synthetic conversion waveform with code 37, its decisions and node

* ----------------------------------------------------------------------
* decisions.sp  Known code, comparator decisions and node voltage
* ----------------------------------------------------------------------

* ---- Code and handshake --------------------------------------------------
* code 37 = 100101, valid from 7 ms to 7.5 ms
Vc0     code0   0  1.8
Vc1     code1   0  0
Vc2     code2   0  1.8
Vc3     code3   0  0
Vc4     code4   0  0
Vc5     code5   0  1.8
Vvalid  valid   0  pwl 0 0 7m 0 7.001m 1.8 7.5m 1.8 7.501m 0

* en at 0.1 ms, clock edges every 0.5 ms from 0.5 ms, so 7 ms is the 14th
Ven     en      0  pwl 0 0 0.1m 0 0.101m 1.8
Vclk    clk     0  pulse 0 1.8 0.5m 1u 1u 0.249m 0.5m

* ---- Comparator ----------------------------------------------------------
* Integration cycles close at 2, 3, 4, 5, 6 and 7 ms (bits 5 to 0). cmp is
* high before the edges of I4, I3 and I1, so bits 4, 3 and 1 are cleared,
* and it is low at every edge that closes a reset cycle.
Vcmp    xlumen.cmp  0  pwl 0 0
+       2.75m 0 2.751m 1.8 3.002m 1.8 3.003m 0
+       3.75m 0 3.751m 1.8 4.002m 1.8 4.003m 0
+       5.75m 0 5.751m 1.8 6.002m 1.8 6.003m 0

* node rising at 10 V/s, 5 mV between closing edges
Vpd     pd      0  pwl 0 0.3 8m 0.38

* ---- Supply --------------------------------------------------------------
* 50 nA inside the conversion (1 ms to 7 ms), 500 nA outside it
Vdd     vdd     0  1.8
Iload   vdd     0  pwl 0 500n 1m 500n 1.0001m 50n 7m 50n 7.0001m 500n

.control
tran 1u 8m
write $rawfile v(en) v(clk) v(valid) i(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xlumen.cmp) v(pd)
.endc
.end
