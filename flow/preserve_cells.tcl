# HAND-PLACED CELLS
# Every instance that the RTL names keeps its name through synthesis, while
# the cells that synthesis adds are numbered.
proc hand_placed_cells { } {
  set cells {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [regexp {_(cell|hold|driver)$} [$inst getName]] } {
      lappend cells $inst
    }
  }
  if { [llength $cells] != 36 } {
    error "expected 36 hand-placed latches, multiplexers and drivers, found [llength $cells]"
  }
  return $cells
}

proc preserve_cells { state } {
  foreach inst [hand_placed_cells] {
    $inst setDoNotTouch $state
  }
  puts "dont_touch $state on 36 hand-placed cells"
}

# SUPPLY PINS
# global_connect skips dont_touch cells, so the cells are tied to VDD and VSS
# the first time, before they are marked.
if { [[ord::get_db_block] findNet VDD] == "NULL" } {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
}

preserve_cells 1
