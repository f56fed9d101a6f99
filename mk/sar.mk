# ----------------------------------------------------------------------
# sar.mk  SAR logic: mapping, SPICE netlist, Icarus testbench
# ----------------------------------------------------------------------

HD_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_VERILOG := $(HD_LIB)/verilog/primitives.v $(HD_LIB)/verilog/sky130_fd_sc_hd.v

.PHONY: sar logic
all: sar
sar: build/sar/lumen_sar.spice

# ---- Mapping --------------------------------------------------------------
build/sar/cells_tt.lib:
	mkdir -p build/sar
	ln -sf $(HD_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/sar/lumen_sar.v: rtl/lumen_sar.sv rtl/lumen_sar.ys build/sar/cells_tt.lib
	yosys -q -l build/sar/yosys.log rtl/lumen_sar.ys

build/sar/lumen_sar.spice: build/sar/lumen_sar.v scripts/sar_netlist.py
	$(PYTHON) scripts/sar_netlist.py build/sar/lumen_sar.v $@

# ---- Icarus testbench -------------------------------------------------------
# RTL first, then the mapped netlist on the kit's functional cell models.
logic: build/sar/rtl.log build/sar/gate.log

build/sar/rtl.log: rtl/lumen_sar.sv tests/sar/lumen_sar_tb.sv
	mkdir -p build/sar
	iverilog -g2012 -o build/sar/rtl.vvp rtl/lumen_sar.sv tests/sar/lumen_sar_tb.sv
	vvp -n build/sar/rtl.vvp > $@
	tail -4 $@

build/sar/gate.log: build/sar/lumen_sar.v tests/sar/lumen_sar_tb.sv
	iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/sar/gate.vvp \
	  $(HD_VERILOG) build/sar/lumen_sar.v tests/sar/lumen_sar_tb.sv
	vvp -n build/sar/gate.vvp > $@
	tail -4 $@
