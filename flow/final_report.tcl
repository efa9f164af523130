# Setup at the slow corner and hold at the fast one, the worst path of every path group each, on
# the extracted parasitics of the final report
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt
