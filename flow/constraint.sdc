# ----------------------------------------------------------------------
# constraint.sdc  Clock and port budgets of lumen_sar
# ----------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---- Clock --------------------------------------------------------------
set period 500000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---- Derates ------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Ports --------------------------------------------------------------
set inputs  [get_ports {en cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 $outputs

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.1 * $period}] $inputs
set_input_delay  {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.1 * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# ---- Asynchronous inputs --------------------------------------------------
# cmp is the comparator's decision, which can flip at any time in the
# window, and en enters a two-flop synchroniser, so neither has a hold
# relation to clk. Buffers that the hold repair put on them would sit on
# the comparator's output, so their hold checks are cut. Setup stays timed.
set_false_path -hold -from $inputs
