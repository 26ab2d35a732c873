# Crossing runs (included by the top Makefile; not CI). Each block's shortest bench, once at each
# corner of study/crossing.toml that the lock does not hold (the specification's ranges crossed:
# slow and cold, fast and hot at 1.7 V, each transistor extreme with both passive extremes):
#   make crossing      signoff sim's lines and rows in $(CROSSING_OUT).log, then one table, corner
#                      by corner, in $(CROSSING_OUT).md (schematic cells, pa_power extracted)
# CROSSING_CORNERS, CROSSING_BENCHES and CROSSING_FIELDS (BENCH.FIGURE) narrow or widen the run.
# The drawn power stage is built first when its GDS is missing or older than layout/pa_power.tcl.
CROSSING_OUT ?= build/crossing/x
CROSSING_JOBS ?= 3
CROSSING_CORNERS ?= ss_hot_bcs,ss_cold_wcs,ff_cold_wcs,ff_hot_bcs,ff_hot_1v7,ff_cold_1v7,ss_cold_2v1,ss_hot_2v1
CROSSING_BENCHES ?= pa_sp pa_idle bias_loop cgdiv_check clamp_loop pa_power_ratio
CROSSING_FIELDS ?= pa_sp.s21_db pa_sp.s11_db pa_sp.mu_min pa_sp.mu_band_min pa_idle.iq_ps_ma \
  pa_idle.iq_drv_ma bias_loop.bias_pm_deg cgdiv_check.vcg_ps_v cgdiv_check.vcg_drv_v \
  cgdiv_check.i_string_ma cgdiv_check.clamp_on cgdiv_check.tau_ps_ns cgdiv_check.rc_ps_ns \
  clamp_loop.clamp_pm_deg pa_power_ratio.ratio pa_sweep.op1db_dbm \
  pa_sweep.pae_op1db_pct pa_sweep.vhv_max_v pa_sweep.vlv_max_v

.PHONY: crossing

# signoff empties --out first, so the log and the table stand beside it. The table reads the
# "name = number" lines of each run's log and post log (spec/BENCH/CORNER/); a run that did not
# print a figure shows "-". It is written whatever signoff's exit, which make returns at the end.
crossing: venv
	@if [ ! -s $(LAYOUT_OUT)/pa_power.gds ] || [ layout/pa_power.tcl -nt $(LAYOUT_OUT)/pa_power.gds ]; \
	  then $(MAKE) layout; fi
	mkdir -p $(dir $(CROSSING_OUT))
	set -o pipefail; status=0; \
	signoff sim study/crossing.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  -j $(CROSSING_JOBS) --out $(CROSSING_OUT) | tee $(CROSSING_OUT).log || status=$$?; \
	awk -v corners="$(CROSSING_CORNERS)" -v fields="$(CROSSING_FIELDS)" ' \
	  FNR == 1 { n = split(FILENAME, p, "/"); key = p[n - 2] "." ; c = p[n - 1] } \
	  $$2 == "=" && $$3 ~ /^[-+0-9.eE]+$$/ { v[c, key $$1] = $$3 } \
	  END { nc = split(corners, cs, ","); nf = split(fields, fs, " "); \
	    h = "| corner |"; s = "|---|"; \
	    for (j = 1; j <= nf; j++) { h = h " " fs[j] " |"; s = s "---|" } \
	    print h; print s; \
	    for (i = 1; i <= nc; i++) { r = "| " cs[i] " |"; \
	      for (j = 1; j <= nf; j++) r = r " " (((cs[i], fs[j]) in v) ? sprintf("%.4g", v[cs[i], fs[j]]) : "-") " |"; \
	      print r } }' \
	  /dev/null $$(ls $(CROSSING_OUT)/spec/*/*/run.log $(CROSSING_OUT)/spec/*/*/post.log 2>/dev/null) \
	  | tee $(CROSSING_OUT).md; \
	exit $$status
