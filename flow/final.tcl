# ----------------------------------------------------------------------
# final.tcl  Routed netlist with every physical cell
# ----------------------------------------------------------------------

# The flow's own 6_final.v leaves out the tap, fill and decap cells, which
# the SPICE netlist keeps.
write_verilog $::env(RESULTS_DIR)/6_final_cells.v
