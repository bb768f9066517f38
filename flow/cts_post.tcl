source [file join [file dirname [info script]] preserve_cells.tcl]
read_sdc [file join [file dirname [info script]] dav8t_ctrl.sdc]
set_propagated_clock [all_clocks]

# SETUP REPAIR
repair_timing_helper -setup

# HOLD REPAIR
# Hold buffers go between a pin and the protected cells behind it, which
# dont_touch forbids, so the cells are released while hold repair runs. It
# only inserts buffers, and the timing script checks afterwards that every
# protected cell keeps its master. The margin is larger than the one the
# repair after global routing uses, so that one finds nothing to buffer.
# OpenSTA gives a latch that borrows a setup slack of exactly zero, which
# would stop every hold buffer ahead of a latch, so setup is not guarded
# here. The timing script measures the latches' setup against the closing
# edge instead.
preserve_cells 0
repair_timing_helper -hold -hold_margin 0.1 -allow_setup_violations
preserve_cells 1

detailed_placement
check_placement -verbose
