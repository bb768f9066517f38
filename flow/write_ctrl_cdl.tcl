# Writes the routed controller as a netlist of kit cells, in the kit's pin
# order, with every cell's supplies connected.
set odb $::env(CTRL_ODB)
set netlist $::env(CTRL_NETLIST)
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# The XCTRL line of spice/dav8t.spice follows this order.
set ports {
  A[0] A[1] A[2] A[3] CLK
  D[0] D[10] D[11] D[12] D[13] D[14] D[15] D[1] D[2] D[3] D[4] D[5] D[6] D[7] D[8] D[9]
  EN REN_FAR RST_N WE WEN_FAR addr[0] addr[1] addr[2] addr[3] ren
  wdata[0] wdata[10] wdata[11] wdata[12] wdata[13] wdata[14] wdata[15]
  wdata[1] wdata[2] wdata[3] wdata[4] wdata[5] wdata[6] wdata[7] wdata[8] wdata[9]
  wen VDD VSS
}

read_db $odb
set block [ord::get_db_block]

# SUPPLIES
# write_cdl leaves a cell's VDD and VSS open unless both nets are ports of
# the block and every cell is connected to them. global_connect skips
# dont_touch cells, which only matters inside the flow, so the marks are
# cleared in this session.
foreach {name type} {VDD POWER VSS GROUND} {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  $net setSigType $type
  if { [$block findBTerm $name] == "NULL" } {
    set port [odb::dbBTerm_create $net $name]
    $port setIoType INOUT
  }
}
foreach inst [$block getInsts] {
  $inst setDoNotTouch 0
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if { [$iterm getSigType] in {POWER GROUND} && [$iterm getNet] == "NULL" } {
      error "[$inst getName]/[[$iterm getMTerm] getName] is not connected"
    }
  }
}

write_cdl -masters $stdcell/cdl/sg13g2_stdcell.cdl $netlist

# PORT ORDER
set file [open $netlist]
set text [read $file]
close $file
if { ![regexp {\.SUBCKT dav8t_ctrl ([^\n]*(\n\+[^\n]*)*)} $text -> header] } {
  error "no subcircuit dav8t_ctrl in $netlist"
}
set written [string map {"\n+" " "} $header]
if { [join $written] != [join $ports] } {
  error "write_cdl gave the ports as\n$written\nwhere spice/dav8t.spice expects\n[join $ports]"
}
puts "$netlist: [llength [$block getInsts]] cells, ports in the order of spice/dav8t.spice"
