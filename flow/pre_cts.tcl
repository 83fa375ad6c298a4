# ------------------------------------------------------------------------------
# pre_cts.tcl         Hook before clock tree synthesis
# ------------------------------------------------------------------------------
# Keep u_div as it is: repair_clock_inverters replaces it (it carries the generated clock
# dout_div2), and clock_tree_synthesis then stops on signal 11.
set_dont_touch [get_cells u_div]
