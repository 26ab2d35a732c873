# Leaf cells netlisted from xschem (included by the top Makefile).
#   make build-netlists   fresh netlists of the leaf cells into build/netlists/ (CI's build);
#                         signoff's rebuilt check (signoff/piaro.toml) compares spice/cells/ with them
#   make netlists         refreshes the committed spice/cells/CELL.spice (top Makefile)
NETLIST_CELLS := pa_driver pa_power pa_bias pa_cgdiv
NETLIST_OUT := build/netlists

.PHONY: build-netlists

build-netlists:
	bash tools/netlist.sh -o $(NETLIST_OUT) $(NETLIST_CELLS)
