current_design dav8t_ctrl

# CLOCK
set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports CLK]

# DATASHEET INPUTS
# Every input is timed against the rising edge of CLK at the pins. EN and WE
# also select the data latches, so they have the longer setup. The datasheet
# gives no figure for the release of RST_N, so it is held to EN's.
set address_data [get_ports {A[*] D[*]}]
set enables [get_ports {EN WE RST_N}]
set_input_delay -clock clk -max [expr {$clock_period - 0.6}] $address_data
set_input_delay -clock clk -max [expr {$clock_period - 1.2}] $enables
set_input_delay -clock clk -min 0.1 [concat $address_data $enables]

# FAR-END RETURNS
# REN_FAR and WEN_FAR follow ren and wen through the decoder, so each edge is
# timed from the clock edge that moves ren and wen: rises after the rising
# edge, falls after the falling edge. The maximum adds 0.4 ns of decoder at ss
# to the 0.45 ns that the budget gives CLK to ren. The minimum is the 0.2 ns of
# decoder at tt alone.
set returns [get_ports {REN_FAR WEN_FAR}]
set_input_delay -clock clk -rise -max 0.85 $returns
set_input_delay -clock clk -rise -min 0.2 $returns
set_input_delay -clock clk -clock_fall -fall -max 0.85 -add_delay $returns
set_input_delay -clock clk -clock_fall -fall -min 0.2 -add_delay $returns

# KEEPER LOOPS
# A1 of each hold multiplexer of A, EN and WE carries its own latch's Q back
# to D, which only holds the stored value, so no data passes that way.
set_false_path -through [get_pins {*hold_cell/A1 *_hold/A1}]

# DATA LATCH ENABLES
# The OR gates ahead of the data latches' gates are latch enables, not clock
# gates. data_hold may dip in the low phase, when every wordline is closed and
# a latch that opens onto D moves only the write bitlines, so no gating check
# applies.
set_disable_inferred_clock_gating [get_cells {clock_data_low_driver clock_data_high_driver}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Inputs come from a processor's flip-flops through a buf_4, as in the
# benches. Each load is the gate charge of the input stages over a full swing
# (pin_load bench at tt: 38.1 fF on ren, 13.8 on wen, 2.0 on an address bit,
# 1.2 on a data bit) plus the wire that spice/dav8t.spice estimates, rounded
# up. The buf_4 on CLK sets the clock edge that the hold of D is timed with.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.051 [get_ports ren]
set_load 0.019 [get_ports wen]
set_load 0.007 [get_ports {addr[*]}]
set_load 0.0065 [get_ports {wdata[*]}]
