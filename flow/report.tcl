# ----------------------------------------------------------------------
# report.tcl  Slack and antenna report of routed lumen_sar
# ----------------------------------------------------------------------

# Run by the flow's own "make run", one session a corner, so that only the
# corner's own Liberty is loaded.
set corner $::env(LUMEN_CORNER)
set report $::env(REPORTS_DIR)/lumen_$corner.rpt
file delete $report

# ---- Routed design ------------------------------------------------------
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---- Constraints --------------------------------------------------------
# The SDC sets loads after the SPEF, which are timed wrongly until the SPEF
# is read again.
set ::clock_tree_built 1
read_sdc $::env(LUMEN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ---- Report -------------------------------------------------------------
report_worst_slack -max -digits 4 > $report.part
report_worst_slack -min -digits 4 >> $report.part
set antennas [check_antennas]
set out [open $report.part a]
puts $out "antenna violations $antennas"
close $out
report_checks -path_delay min_max -format full_clock_expanded -digits 4 >> $report.part
file rename -force $report.part $report
