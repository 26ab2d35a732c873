# The drawn power stage (included by the top Makefile).
#   make layout        layout/pa_power.tcl in Magic: build/layout/pa_power.gds and pa_power_straps.spice;
#                      then layout/check_ties.py (every part of the N+ Activ within 20 um of a tie)
#   make lvs           the layout, then signoff's drc and lvs (Magic and Netgen; KLayout's deck)
#   make pex           the layout, then signoff's pex (the C-only netlist that the benches simulate)
#   make straps        refresh the committed spice/pa_power_straps.spice from the layout's
#   make layout-plot   doc/plots/pa_power_layout.png
# `signoff extract signoff/pa_power.toml pa_power` is the quick match while drawing.
LAYOUT_OUT := build/layout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout lvs pex straps layout-plot

# Magic stops a script at its first error and still exits 0 (its console reads the empty stdin),
# so the outputs are removed first and checked after.
layout:
	rm -f $(LAYOUT_OUT)/pa_power.gds $(LAYOUT_OUT)/pa_power_straps.spice
	PA_POWER_OUT=$(LAYOUT_OUT) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pa_power.tcl </dev/null
	test -s $(LAYOUT_OUT)/pa_power.gds && test -s $(LAYOUT_OUT)/pa_power_straps.spice
	klayout -b -r layout/check_ties.py -rd gds=$(LAYOUT_OUT)/pa_power.gds

lvs: layout
	signoff run signoff/pa_power.toml --only drc,lvs

pex: layout
	signoff run signoff/pa_power.toml --only pex

straps: layout
	cp $(LAYOUT_OUT)/pa_power_straps.spice spice/pa_power_straps.spice

layout-plot: layout
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_OUT)/pa_power.gds doc/plots/pa_power_layout.png \
	  --run "make layout-plot"
