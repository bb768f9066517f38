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
# The kit's only low-transparent latch has a reset, so the data latches are
# given one tied off. Left to dfflibmap they become high-transparent latches
# behind a shared clock inverter, which would close them late.
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DLATCH_NN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_merge -share_all
opt_clean -purge

# CHECKS
# Twenty-two low-transparent input latches, six of them behind a hold
# multiplexer, sixteen data registers and one clock gate, and nothing left for
# the netlist converter to guess at.
check -assert
select -assert-none {t:$*}
select -assert-count 22 t:sg13g2_dl*
select -assert-count 22 t:sg13g2_dllrq_1
select -assert-count 6 t:sg13g2_mux2_1
select -assert-count 16 t:sg13g2_df*
select -assert-count 1 t:sg13g2_lgcp_1
stat -liberty $liberty

# OUTPUT
write_verilog -noattr -noexpr -nohex -nodec $netlist
