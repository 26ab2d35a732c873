# Piaro: make targets. Every target that simulates goes through signoff's own runner
# (signoff sim / signoff run), which supplies the kit's models and the leaf cells at each corner.
#   make sim CORNER=tt     compression steps as a table, then the figures (pa_sweep at one corner)
#   make sweep CORNER=tt   the power sweep as CSV (build/) and a PNG (doc/plots/)
#   make stab CORNER=tt    S-parameters and Mu (pa_sp), CSV (build/) and a PNG (doc/plots/)
#   make model CORNER=tt   the envelope model fitted and judged at one corner; its PNGs (doc/plots/)
#   make trim CORNER=tt    Iq at each of the eight trim codes (pa_idle)
#   make build             everything built from source into build/: the leaf-cell netlists
#                          (build/netlists/) and the drawn power stage (build/layout/)
#   make netlists          refreshes the committed leaf-cell netlists (spice/cells/) from xschem, and
#                          the stress-scan node list (benches/stress_nodes.inc)
#   make check             CI: pytest, then make build, then the sign-off of the amplifier
#                          (signoff/piaro.toml, all five corners) and of the drawn power stage
#                          (signoff/pa_power.toml); a verdict of PASS or OPEN passes
#   make study CORNER=tt   the power-stage study (study/study.toml, ps_study) as a table; not CI.
#                          AT="vcg=1.3,1.35 ag0=0.14" sets or sweeps deck parameters, FIELDS="..." picks
#                          columns, STUDY_OUT=build/study_a/tt the run folder (its log beside it),
#                          STUDY_CONFIG=study/study_x.toml the drawn core extracted (after make layout)
# The drawn power stage's targets (make layout, lvs, pex, straps, layout-plot) are in mk/layout.mk.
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
include mk/crossing.mk

.PHONY: venv sim sweep corners stab model acpr-backoff trim check test signoff build netlists study

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The committed leaf-cell netlists, then the nodes that pa_sweep and pa_idle save for the stress
# scan (they follow the netlists; tests/test_nodes.py fails when the committed list is not the
# fresh one). signoff's rebuilt check fails when spice/cells/ is not the fresh build/netlists/.
netlists: venv
	bash tools/netlist.sh $(NETLIST_CELLS)
	$(PY) -m piaro.nodes -o benches/stress_nodes.inc

# Everything that the sign-off reads and CI builds from source.
build: build-netlists layout

# The records (sim, sweep, stab, model) draw their tables and plots when a row misses too (signoff
# sim then exits 1), and end with signoff sim's status.
sim: venv
	status=0; signoff sim signoff/piaro.toml pa_sweep --corner $(CORNER) \
	  --out $(SIM).sweep.$(CORNER) || status=$$?; \
	$(PY) -m piaro.sweep --dir $(SIM).sweep.$(CORNER)/spec/pa_sweep/$(CORNER) --table \
	  && exit $$status

sweep: venv
	mkdir -p doc/plots
	status=0; signoff sim signoff/piaro.toml pa_sweep --corner $(CORNER) \
	  --out $(SIM).sweep.$(CORNER) || status=$$?; \
	$(PY) -m piaro.sweep --dir $(SIM).sweep.$(CORNER)/spec/pa_sweep/$(CORNER) \
	  --csv build/sweep_$(CORNER).csv --png doc/plots/sweep_$(CORNER).png \
	  --label extracted --run "signoff sim pa_sweep --corner $(CORNER)" && exit $$status

# Gain and PAE against output power at the five corners, from make sweep's CSVs (run it at each
# corner first): doc/plots/gain_pae_corners.png. A record, not CI.
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
corners: venv
	$(PY) -m piaro.plots corners doc/plots/gain_pae_corners.png \
	  $(foreach c,$(CORNERS),$(c)=build/sweep_$(c).csv) \
	  --label extracted --run "signoff sim pa_sweep --corner C, make sweep"

stab: venv
	mkdir -p doc/plots
	status=0; signoff sim signoff/piaro.toml pa_sp --corner $(CORNER) \
	  --out $(SIM).stab.$(CORNER) || status=$$?; \
	$(PY) -m piaro.stability --dir $(SIM).stab.$(CORNER)/spec/pa_sp/$(CORNER) \
	  --csv build/stab_$(CORNER).csv --png doc/plots/stab_$(CORNER).png \
	  --label extracted --run "signoff sim pa_sp --corner $(CORNER)" && exit $$status

# The envelope model at one corner (bench model through signoff sim), then its AM-AM and AM-PM
# against the transistors' and its QPSK output spectrum as PNGs in doc/plots/.
model: venv
	mkdir -p doc/plots
	status=0; signoff sim signoff/piaro.toml model --corner $(CORNER) \
	  --out $(SIM).model.$(CORNER) || status=$$?; \
	$(PY) -m piaro.model_bench --dir $(SIM).model.$(CORNER)/spec/model/$(CORNER) \
	  --plot doc/plots/model_$(CORNER) --run "signoff sim model --corner $(CORNER)" \
	  && exit $$status

# Iq at each trim code (pa_idle with code = 0..7, t2 t1 t0 its bits; 4 is mid-code, untrimmed) at
# CORNER: the datasheet's bias and trim table. Not CI.
trim: venv
	signoff sim signoff/piaro.toml pa_idle --corner $(CORNER) --samples 0 \
	  --at code=0,1,2,3,4,5,6,7 -j $(JOBS) --out $(SIM).trim.$(CORNER)

# ACPR against back-off (0-10 dB) on the model that make model fitted at CORNER (run it first):
# a record, not CI: its table printed and kept in the run folder, its PNG in doc/plots/.
acpr-backoff: venv
	$(PY) -m piaro.model_bench --dir $(SIM).model.$(CORNER)/spec/model/$(CORNER) \
	  --backoff doc/plots/model_$(CORNER) --run "signoff sim model --corner $(CORNER)"

test: venv
	$(PY) -m pytest -q -rx tests

signoff: venv build
	signoff run signoff/piaro.toml -j $(JOBS)

# In order, whatever make's -j: the tests, the build, then both sign-off runs (both run, so that
# CI prints both verdicts). The drawn stage's run goes beside the amplifier's on the cores that the
# amplifier's five pa_sweep jobs leave (PA_POWER_JOBS); its lines are printed after the amplifier's.
# signoff exits 0 on PASS and OPEN, non-zero on FAIL and ERROR.
PA_POWER_JOBS ?= 3
check: venv
	$(MAKE) test
	$(MAKE) build
	mkdir -p build/check
	status=0; \
	signoff run signoff/pa_power.toml -j $(PA_POWER_JOBS) > build/check/pa_power.log 2>&1 & pid=$$!; \
	signoff run signoff/piaro.toml -j $(JOBS) || status=1; \
	wait $$pid || status=1; \
	cat build/check/pa_power.log; \
	exit $$status

# The power-stage sizing study (not CI): signoff sim's lines, kept in $(STUDY_OUT).log, then as
# a table (study/table.py). signoff empties --out first, so the log stands beside it.
STUDY_OUT ?= build/study
STUDY_CONFIG ?= study/study.toml
STUDY_FIELDS ?= p1_dbm p2_dbm pae2_pct ips2_ma v1_2_v dpk2_v hv2_v r31_2 ph3_2_deg lv2_v mmin2_v
study: venv
	mkdir -p $(dir $(STUDY_OUT))
	set -o pipefail; \
	signoff sim $(STUDY_CONFIG) ps_study --corner $(CORNER) -j $(JOBS) --out $(STUDY_OUT) \
	  $(foreach a,$(AT),--at $(a)) | tee $(STUDY_OUT).log
	$(PY) study/table.py $(STUDY_OUT).log $(or $(FIELDS),$(STUDY_FIELDS))
	$(PY) study/window.py $(STUDY_OUT).log
