# Piaro: make targets. Every target that simulates goes through signoff's own runner
# (signoff sim / signoff run), which supplies the kit's models and the leaf cells at each corner.
#   make sim CORNER=tt     compression steps as a table, then the figures (pa_sweep at one corner)
#   make sweep CORNER=tt   the power sweep as CSV (build/) and a PNG (docs/plots/)
#   make stab CORNER=tt    S-parameters and Mu (pa_sp), CSV (build/) and a PNG (docs/plots/)
#   make netlists          leaf-cell netlists from xschem, and the stress-scan node list
#   make check             pytest, then the sign-off at all five corners
SHELL := /bin/bash
CORNER ?= tt
JOBS ?= 8
VENV := build/venv
PY := $(VENV)/bin/python3
# the post scripts of the benches run as `python3 -m piaro...`: the project's venv comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
SIM := build/signoff/piaro.sim

include mk/netlists.mk
include mk/layout.mk

.PHONY: venv sim sweep stab check test signoff netlists

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# leaf-cell netlists, then the nodes that pa_sweep and pa_idle save for the stress scan (they
# follow the netlists; tests/test_nodes.py fails when the committed list is not the fresh one)
netlists: venv
	bash tools/netlist.sh $(NETLIST_CELLS)
	$(PY) -m piaro.nodes -o benches/stress_nodes.inc

sim: venv
	signoff sim signoff/piaro.toml pa_sweep --corner $(CORNER) --out $(SIM).sweep.$(CORNER)
	$(PY) -m piaro.sweep --dir $(SIM).sweep.$(CORNER)/spec/pa_sweep/$(CORNER) --table

sweep: venv
	mkdir -p docs/plots
	signoff sim signoff/piaro.toml pa_sweep --corner $(CORNER) --out $(SIM).sweep.$(CORNER)
	$(PY) -m piaro.sweep --dir $(SIM).sweep.$(CORNER)/spec/pa_sweep/$(CORNER) \
	  --csv build/sweep_$(CORNER).csv --png docs/plots/sweep_$(CORNER).png \
	  --label schematic --run "signoff sim pa_sweep --corner $(CORNER)"

stab: venv
	mkdir -p docs/plots
	signoff sim signoff/piaro.toml pa_sp --corner $(CORNER) --out $(SIM).stab.$(CORNER)
	$(PY) -m piaro.stability --dir $(SIM).stab.$(CORNER)/spec/pa_sp/$(CORNER) \
	  --csv build/stab_$(CORNER).csv --png docs/plots/stab_$(CORNER).png \
	  --label schematic --run "signoff sim pa_sp --corner $(CORNER)"

test: venv
	$(PY) -m pytest -q -rx tests

signoff: venv
	signoff run signoff/piaro.toml -j $(JOBS)

check: test signoff
