# NO CLOCK TREE
# The RTL drives the latches through three hand-placed drivers, so the clock is
# removed while the tree builder runs and read again in POST_CTS_TCL. A tree
# of its own added two levels ahead of the latches and a hold buffer on every
# input.
delete_clock [all_clocks]
