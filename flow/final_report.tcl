# Setup at the slow corner and hold at the fast one, the worst path of every path group each, on
# the extracted parasitics of the final report
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt

# Power from the switching activity of the RTL simulation, at both corners. The table gives each
# register bit and input by its RTL name. A register that synthesis set to 1 at reset stores the
# inverse, so its duty is turned over. Nets without an entry get the activity that OpenSTA
# propagates from the annotated ones.
if {![info exists ::env(NBC_ACTIVITY)] || ![file readable $::env(NBC_ACTIVITY)]} {
  error "no activity table: NBC_ACTIVITY must name the table that bench/flow.py writes"
}
set activity [dict create]
set table [open $::env(NBC_ACTIVITY)]
while {[gets $table line] >= 0} {
  if {[llength $line] != 3} {
    error "activity table line not understood: $line"
  }
  dict set activity [lindex $line 0] [lrange $line 1 2]
}
close $table

set reference [get_clocks clk]
set registers 0
set annotated 0
foreach register [all_registers -cells] {
  incr registers
  set name [get_full_name $register]
  set bit [lindex [split $name "\$"] 0]
  if {![dict exists $activity $bit]} {
    continue
  }
  lassign [dict get $activity $bit] toggles duty
  if {[regexp {\$_[A-Z]+_[PN][PN]1} $name]} {
    set duty [expr {1.0 - $duty}]
  }
  set_power_activity -pins [get_pins -of_objects $register -filter "direction == output"] \
    -activity $toggles -duty $duty -clock $reference
  incr annotated
}

set inputs 0
set named 0
foreach port [all_inputs -no_clocks] {
  incr inputs
  set name [get_full_name $port]
  if {[dict exists $activity $name]} {
    lassign [dict get $activity $name] toggles duty
    set_power_activity -input_ports $port -activity $toggles -duty $duty -clock $reference
    incr named
  }
}

set report [open $::env(REPORTS_DIR)/6_power_activity.rpt w]
puts $report "activity table $::env(NBC_ACTIVITY)"
puts $report "registers annotated $annotated of $registers"
puts $report "input ports annotated $named of $inputs"
close $report
foreach corner {slow fast} {
  set report [open $::env(REPORTS_DIR)/6_power_activity.rpt a]
  puts $report "Corner: $corner"
  close $report
  report_power -corner $corner >> $::env(REPORTS_DIR)/6_power_activity.rpt
}
