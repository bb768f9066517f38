# The tree builder must reconnect every latch's GATE_N, which dont_touch
# forbids, so the latches are released for the tree alone.
set released 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "sg13g2_dllrq_1" } {
    $inst setDoNotTouch 0
    incr released
  }
}
puts "dont_touch 0 on $released latches for the clock tree"
