# weld-zero: the entry point.
#   make cal       the main job: power-up calibration of the whole circuit at typical (tt, 3.3 V, 27 C)
#   make test      the project's tests (measurement scripts, SAR logic benches)
#   make signoff   the whole sign-off run on every configuration in signoff/
#   make layout    the drawn leaves, build/gds/wz_*.gds (before sign-off)
SHELL := /bin/bash
# The project's Python: a venv in build/ made from the EDA Python ($PYTHON_EXE, which has the
# klayout module) with the packages of requirements.txt; every target that runs Python sets it up
# first, so a fresh clone with an empty HOME needs nothing by hand (D17).
BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp
# An empty or missing HOME must not matter (D17): magic, which signoff runs to extract the drawn
# core, crashes (signal 11) when HOME is unset, so a HOME that is unset, missing or not writable
# becomes build/home, as in .ci/run.
HOME_OK := $(shell [ -n "$$HOME" ] && [ -d "$$HOME" ] && [ -w "$$HOME" ] && echo yes)
ifneq ($(HOME_OK),yes)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p "$(CURDIR)/build/home")
endif

.PHONY: sens drift drift-samples drift-offset all sar cal test signoff gmid pending clean cal-late-vdd venv cal-offset layout crossings flow tailloop
.PHONY: dac-linearity datasheet-curves datasheet-plots datasheet-crossings
.PHONY: model-hist model-offset powerup-corners

all: sar

venv: $(VENV)/.ok
$(VENV)/.ok: requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the SAR's stdcell netlist, generated from rtl/wz_sar.sv (never committed)
sar: build/sar/wz_sar.sp
build/sar/wz_sar.sp: rtl/wz_sar.sv rtl/synth_sar.sh rtl/sar_spice.py
	bash rtl/synth_sar.sh build/sar

# the drawn blocks from the kit's PCells (never committed): the op-amp core and its output side,
# the comparator, the up-shifter, the bias, the calibration switches and the FARS-DAC;
# always redrawn, in a few seconds, so that a planted layout fault's patched script draws its own GDS
layout: venv
	mkdir -p build/gds
	$(PYTHON) layout/wz_opamp_core.py build/gds/wz_opamp_core.gds
	$(PYTHON) layout/wz_opamp_out.py build/gds/wz_opamp_out.gds
	$(PYTHON) layout/wz_comparator.py build/gds/wz_comparator.gds
	$(PYTHON) layout/wz_upshift.py build/gds/wz_upshift.gds
	$(PYTHON) layout/wz_bias.py build/gds/wz_bias.gds
	$(PYTHON) layout/wz_cal_sw.py build/gds/wz_cal_sw.gds
	$(PYTHON) layout/wz_fars_dac.py build/gds/wz_fars_dac.gds

cal: sar layout
	signoff sim signoff/weld_zero.toml cal --corner tt --samples 0

# D11, outside CI: VDD arrives 150 us late, after RST_N's release (doc/design_notes.rst)
cal-late-vdd: sar layout
	signoff sim signoff/weld_zero.toml cal --corner tt --samples 0 --at vdd_late=150u

# D18, outside CI: whole calibrations at about +8 and -8 mV untrimmed (test cases in tests/cases/,
# applied to copies; doc/design_notes.rst records the runs)
cal-offset: sar
	bash tests/cal_offset.sh

# D34, outside CI: the follower's offset against VDD and the input level at codes 32, 63 and 0,
# with every branch's current, at the three corners (bench/sens.sp, schematic; build/sens/)
sens:
	bash tests/sens_run.sh tt ss_cold ff_hot

# D29, outside CI: the drift bench (a trim taken by the SAR's rule, held from -40 to 125 C;
# bench/crossings.toml) at the three corners (make drift), on the 8 fixed-seed mismatch samples at
# tt (make drift-samples), and on the two large-offset test cases of
# tests/cases/ (applied to copies by tests/case_copy.sh, on the schematic as make cal-offset
# does, one core each); doc/design_notes.rst records the figures
drift: venv layout
	signoff sim bench/crossings.toml drift --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/drift

drift-samples: venv layout
	signoff sim bench/crossings.toml drift --corner tt --samples 8 -j 2 --out build/signoff/drift_samples

drift-offset: venv
	@set -e; rm -rf build/drift_offset; pids=""; \
	for c in tests/cases/offset_*.patch; do n=$$(basename $$c .patch); \
	  bash tests/case_copy.sh $$c build/drift_offset/$$n; \
	  ( cd build/drift_offset/$$n && signoff sim bench/crossings.toml drift --corner tt --samples 0 \
	      --schematic --out build/signoff/drift > run.log 2>&1 ) & pids="$$pids $$!"; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in tests/cases/offset_*.patch; do n=$$(basename $$c .patch); \
	  f=build/drift_offset/$$n/build/signoff/drift/spec/drift/tt/run.log; echo "---- $$n ($$f)"; \
	  grep -E '^(code|vos_trim_mv|vos_cold_mv|vos_hot_mv|drift_uv_c|drift_uv_c_0|drift_uv_c_63|trim_move_mv_0|trim_move_mv_63|vos_own_cold_mv|vos_own_hot_mv|drift_uv_c_own|points_checked|points_off) = ' $$f \
	    || { echo "drift-offset: $$n: no figures in $$f" >&2; rc=1; }; done; exit $$rc

# the short benches at the specification's crossings, and the step response at the three corners,
# once and outside CI (bench/crossings.toml; doc/design_notes.rst, "Crossings and step response"):
# the table of figures and misses is build/signoff/crossings.rst
CROSS_CORNERS := ss_3v6_cold,ff_3v0_hot,ss_cold_rbcs,ff_hot_rwcs
CROSS_BENCHES := startup trim ac cmp dac upshift step
CROSS_JOBS ?= 2
crossings: venv
	signoff sim bench/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) --out build/signoff/crossings
	signoff sim bench/crossings.toml step --corner tt,ss_cold,ff_hot --samples 0 -j $(CROSS_JOBS) --out build/signoff/crossings_step
	$(PYTHON) doc/gen/crossings_table.py build/signoff/crossings build/signoff/crossings_step | tee build/signoff/crossings.rst

# the core's tail loop, outside CI: the step response of its dominant node VT at the three corners
# and the four crossings (bench/tailloop.sp; doc/design_notes.rst, "The core's tail loop: step
# response"); about half a minute of a core a corner
tailloop: venv layout
	signoff sim bench/crossings.toml tailloop --corner tt,ss_cold,ff_hot,$(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) --out build/signoff/tailloop

# D26, D32, outside CI: the whole calibration at the kit's five MOS corners, cold (-40 C: VDD 3.6 and
# 3.0 V with VDDL 1.08 V) and hot (125 C: VDD 3.0 and 3.6 V with VDDL 1.32 V), 20 conditions, the
# nominal and two fixed seeds each (bench/powerup.toml), POWERUP_JOBS conditions at a time (about
# 6 minutes of a core a run, 60 runs); the record is build/signoff/powerup.rst
# (doc/design_notes.rst, "Power-up over the kit's process corners")
POWERUP_JOBS ?= 3
powerup-corners: sar layout
	POWERUP_JOBS=$(POWERUP_JOBS) bash tests/powerup_corners.sh
	$(PYTHON) doc/gen/powerup_table.py build/signoff/powerup | tee build/signoff/powerup.rst

# the SAR through the kit's stock OpenROAD flow to a routed GDS (flow/, about 2.5 minutes of two
# cores): routing, antenna and KLayout DRC violations, slack at the slow and fast corners, and the
# proof that the routed netlist is the simulated one's logic (flow/flow_bench.sh; build/flow)
flow: venv
	bash flow/flow_bench.sh

# the DAC's full linearity, once and outside CI (doc/datasheet.md, doc/design_notes.rst "DAC
# linearity"): the trim and dac benches over all 64 codes at the three corners and the four
# crossings (bench/crossings.toml), then the endpoint-fit INL and DNL of each in LSB:
# build/signoff/dac_linearity.rst (table) and .csv (every code); exit 1 on a miss, after writing
LIN_CORNERS := tt,ss_cold,ff_hot,$(CROSS_CORNERS)
dac-linearity: venv layout
	signoff sim bench/crossings.toml trim dac --corner $(LIN_CORNERS) --samples 0 -j $(CROSS_JOBS) --out build/signoff/dac_linearity
	$(PYTHON) doc/gen/dac_linearity.py build/signoff/dac_linearity $(LIN_CORNERS) build/signoff/dac_linearity

# the datasheet's curves (doc/datasheet.md): the ac, noise and thd benches at the three corners
# write their curves into build/signoff/datasheet; datasheet-plots makes doc/img/*.png from that
# run, from make dac-linearity's run (trim transfer) and from a signoff run of weld_zero.toml
# (DS_CAL, the cal bench's record at tt). The labels name the runs in the plots' titles.
DS_CURVES ?= build/signoff/datasheet
DS_CAL ?= build/signoff/weld_zero
DS_CURVES_LABEL ?= $(DS_CURVES)
DS_LIN_LABEL ?= build/signoff/dac_linearity
DS_CAL_LABEL ?= $(DS_CAL)
datasheet-curves: venv layout
	signoff sim signoff/weld_zero.toml ac noise thd --corner tt,ss_cold,ff_hot --samples 0 -j $(CROSS_JOBS) --out $(DS_CURVES)

# the datasheet's figures at the four crossings that make crossings does not run: the whole
# calibration (offset after trim, power, DONE time; nominal, no mismatch), noise and THD (the thd
# row holds VDD at 3.0 V), once and outside CI, into build/signoff/datasheet_crossings
datasheet-crossings: venv sar layout
	signoff sim bench/crossings.toml cal noise thd --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) --out build/signoff/datasheet_crossings

datasheet-plots: venv
	$(PYTHON) doc/gen/datasheet_plots.py --curves $(DS_CURVES) --curves-label "$(DS_CURVES_LABEL)" --linearity build/signoff/dac_linearity --linearity-label "$(DS_LIN_LABEL)" --cal $(DS_CAL) --cal-label "$(DS_CAL_LABEL)" --out doc/img

# ---- the model of errors and noise, outside CI (model/, doc/design_notes.rst "Model bench") ----
# the model's post-trim offset over its 2000 draws at each corner, as histograms in build/model/
# (the model_blocks bench at the three corners, two at a time); with CAL_RUNS set to the spec
# folder of a cal run with mismatch samples, also doc/img/offset_trim.png (before and after trim
# at tt, the transistor samples over the model's draws)
CAL_RUNS ?=
HIST_LABEL ?=
# MODEL_RUNS: the spec folder of a model or model_blocks run that already exists (a signoff run's
# build/signoff/weld_zero/spec/model, say) in place of the three new model_blocks runs
MODEL_RUNS ?=
model-hist: venv layout
	$(if $(MODEL_RUNS),,signoff sim signoff/weld_zero.toml model_blocks --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/model_hist)
	$(PYTHON) doc/gen/model_hist.py $(or $(MODEL_RUNS),build/signoff/model_hist/spec/model_blocks) build/model \
	  $(if $(CAL_RUNS),--cal $(CAL_RUNS) --doc doc/img/offset_trim.png) $(if $(HIST_LABEL),--label "$(HIST_LABEL)")

# D22: the model against the two large-offset calibrations (the cases of make cal-offset)
model-offset: venv
	bash tests/model_offset.sh

test: sar venv
	$(PYTHON) -m pytest -q tests
	bash tests/sar/sar_bench.sh

signoff: sar venv layout
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

gmid: venv
	$(PYTHON) gmid/make_tables.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
