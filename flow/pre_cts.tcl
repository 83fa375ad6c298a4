# Before clock tree synthesis (PRE_CTS_TCL).
# Trap: repair_clock_inverters replaces u_div, the inverter that carries the generated clock
# dout_div2, and clock_tree_synthesis then stops on signal 11. Keep u_div as it is.
set_dont_touch [get_cells u_div]
