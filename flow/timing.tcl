source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
# The flow extracts the wires once, with the platform's single RC rule set,
# and both corners are timed on that extraction.
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK BY CHECK AND CORNER
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 \
      > $::env(REPORTS_DIR)/kosvel_${check}_${corner}.rpt
  }
}
