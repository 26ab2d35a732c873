# Leaf cells netlisted from xschem (included by the top Makefile, whose `make netlists` rewrites
# spice/cells/CELL.spice for each of them; tests/test_netlists.py fails when a committed netlist
# differs from a fresh one).
NETLIST_CELLS := pa_driver pa_power pa_bias pa_cgdiv
