# Times the routed controller at one corner with the routed parasitics.
set results $::env(CTRL_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CTRL_LIBERTY)
# The project's SDC rather than the flow's copy, which drops
# set_disable_inferred_clock_gating.
read_sdc [file join [file dirname [info script]] dav8t_ctrl.sdc]
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# HAND-PLACED CELLS
set masters {
  {\.latch_cell$|^(enable|write)_cell$} sg13g2_dllrq_1
  {\.hold_cell$|^(enable|write)_hold$} sg13g2_mux2_1
  {^read_driver$} sg13g2_buf_8
  {^clock_control_driver$} sg13g2_buf_4
  {^clock_data_(low|high)_driver$} sg13g2_or2_2
  {^reset_(address|data_low|data_high)_driver$} sg13g2_buf_2
  {^write_driver$} sg13g2_and3_2
}
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  foreach {pattern master} $masters {
    if { [regexp $pattern $name] } {
      if { [[$inst getMaster] getName] != $master || ![$inst isDoNotTouch] } {
        error "$name is [[$inst getMaster] getName], dont_touch [$inst isDoNotTouch]"
      }
      incr kept
    }
  }
}
if { $kept != 36 } {
  error "found $kept of the 36 hand-placed cells"
}
puts "hand-placed cells: 36 kept, each dont_touch on its own master"

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay max -unconstrained -through [get_pins read_driver/X] \
  -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SETUP
# A latch that borrows has a slack of zero, so its margin against the closing
# edge is the borrow left over: the maximum less the actual borrow.
sta::redirect_string_begin
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4
set paths [lrange [split [string map {Startpoint: \x01} [sta::redirect_string_end]] \x01] 1 end]
if { [llength $paths] == 0 } {
  error "no setup path was timed"
}
set setup_margin {}
foreach path $paths {
  if { ![regexp {(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)} $path -> slack] } {
    error "setup path without a slack: [lindex [split $path \n] 0]"
  }
  set margin $slack
  if { [regexp {actual time borrow\s+(-?[0-9.]+)} $path -> actual] } {
    if { ![regexp {max time borrow\s+(-?[0-9.]+)} $path -> limit] } {
      error "latch path without its borrow limit: [lindex [split $path \n] 0]"
    }
    set margin [expr {$slack + $limit - $actual}]
  }
  if { $setup_margin == "" || $margin < $setup_margin } {
    set setup_margin $margin
  }
}
puts "setup paths: [llength $paths]"
puts [format "setup_slack_ns: %.4f" $setup_margin]

# HOLD
set slack [sta::worst_slack_cmd min]
if { abs($slack) > 1e10 } {
  error "no hold path was timed"
}
puts [format "hold_slack_ns: %.4f" [expr {$slack * 1e9}]]
