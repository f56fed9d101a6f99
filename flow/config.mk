# ----------------------------------------------------------------------
# config.mk  OpenROAD flow settings for lumen_sar
# ----------------------------------------------------------------------

LUMEN_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lumen_sar
export DESIGN_NICKNAME = lumen_sar
export PLATFORM        = sky130hd

# ---- Netlist and constraints ------------------------------------------
# The project's own mapped netlist is taken as it is, so the flow never
# resynthesises the RTL.
export SYNTH_NETLIST_FILES = $(LUMEN_ROOT)/build/sar/lumen_sar.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(LUMEN_ROOT)/flow/constraint.sdc

# ---- Corners ------------------------------------------------------------
# The slow view lies below the 1.5 V supply minimum and the fast one above
# its 1.9 V maximum.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement --------------------------------------------
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55

# The analog blocks sit right on the ports, and the benches load the
# comparator with the cells that this netlist puts on cmp, so no port
# gets a buffer.
export DONT_BUFFER_PORTS = 1

# ---- Timing repair ------------------------------------------------------
# Port delays count from the built tree's mean clock arrival, so timing
# is repaired only once the SDC has been read again after the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LUMEN_ROOT)/flow/post_cts.tcl
export LUMEN_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# ---- Outputs ------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(LUMEN_ROOT)/flow/final.tcl
