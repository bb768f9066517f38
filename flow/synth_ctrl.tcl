yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist [lindex $argv 0]

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top dav8t_ctrl rtl/dav8t_ctrl.sv
hierarchy -check -top dav8t_ctrl

# GENERIC SYNTHESIS
synth -top dav8t_ctrl -flatten

# KIT CELLS
# Every latch and buffer is placed by hand in the RTL, so nothing is left for
# dfflibmap.
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_merge -share_all
opt_clean -purge

# CHECKS
# Twenty-two low-transparent input latches, the six of A, EN and WE behind
# their hold multiplexers, the buf_8 on ren and the and3_2 on wen, a buf_4
# and two or2 clock drivers, three buf_2 reset drivers, no flip-flop and no
# generic cell.
check -assert
select -assert-none {t:$*}
select -assert-count 22 t:sg13g2_dl*
select -assert-count 22 t:sg13g2_dllrq_1
select -assert-count 6 t:sg13g2_mux2_1
select -assert-count 0 t:sg13g2_df*
select -assert-count 0 t:sg13g2_lgcp_1
select -assert-count 1 t:sg13g2_buf_8
select -assert-count 1 t:sg13g2_buf_4
select -assert-count 1 t:sg13g2_and3_2
select -assert-count 2 t:sg13g2_or2_2
select -assert-count 3 t:sg13g2_buf_2
stat -liberty $liberty

# OUTPUT
write_verilog -noattr -noexpr -nohex -nodec $netlist
