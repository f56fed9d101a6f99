* ----------------------------------------------------------------------
* lumen.spice  Top level, wiring only
* ----------------------------------------------------------------------
.subckt lumen vdd vss pd iref clk en code0 code1 code2 code3 code4 code5 valid

Xcore  vdd vss iref pd az dump rst rst_b selh sel0 sel1 sel2 sel3 sel4 sel5
+      selh_b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5  lumen_core

Xcmp   vdd vss pd az dump rst cmp nbias pbias  lumen_comparator

Xbias  vdd vss nbias pbias  lumen_bias

Xsar   vdd vss clk en cmp rst rst_b selh sel0 sel1 sel2 sel3 sel4 sel5
+      selh_b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5
+      code0 code1 code2 code3 code4 code5 valid  lumen_sar

.ends lumen
