# ==========================================================================
# cts_before.tcl   Free the flip-flops' clock pins for the tree
# ==========================================================================

# The tree builder must reconnect CLK, which it refuses on a dont_touch cell
unset_dont_touch [get_cells {ff_i ff_q}]
