PYTHON ?= python3
VENV := build/venv
SIGNOFF ?= signoff
CONFIG := signoff/gainlaw.toml
CORE_CONFIG := signoff/core.toml
DESIGN_CONFIG := benches/schematic.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TRANSFER_RAW := build/signoff/gainlaw.sim.transfer/spec/transfer/tt/transfer.raw

.PHONY: transfer test check layout picture blocks matching crossings model datasheet tools clean

# main job: the typical transfer sweep and its plot
transfer: $(VENV)/plot.stamp tools layout
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt
	$(VENV)/bin/python -m gainlaw.plot transfer $(TRANSFER_RAW) doc/transfer_tt.png

# measurement tests, the core drawn from its script, then the whole sign-off of both configurations
test: $(VENV)/test.stamp $(VENV)/plot.stamp tools layout
	$(VENV)/bin/python -m pytest -q tests
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	exit $$status

# the drawn core, from its script and the schematic it follows
layout: build/layout/core.mag

# Magic echoes every box it sets, so its output goes to a log and only the script's summary is shown
build/layout/core.mag: layout/core.tcl spice/core.sp spice/squarer.sp
	mkdir -p build/layout
	$(MAGIC) layout/core.tcl > build/layout/core.log 2>&1 || { tail -n 20 build/layout/core.log; exit 1; }
	grep -v 'Root cell box\|width x height\|microns:\|UNNAMED' build/layout/core.log | tail -n 2
	test -f $@

# picture of the extracted core for the datasheet
picture: layout
	$(SIGNOFF) extract $(CORE_CONFIG) core
	klayout -zz -rd gds=build/extracted/core.gds -rd png=doc/core_layout.png -r layout/picture.py

check: test

# block benches at the five corners: one job a bench and corner, JOBS at a time, each in its own folder
BLOCK_BENCHES := squarer squarer_step loopstep headroom bias wake scaler summer precharge_stop trimdac outstage
CORNERS := tt ss_cold ss_hot ff_hot ff_cold
JOBS ?= 6

# $(call sweep,CONFIG,BENCHES,CORNERS,FOLDER) runs each bench at each corner and gathers FOLDER/BENCH.txt
define sweep
	rm -rf $(4); mkdir -p $(4)/run
	for bench in $(2); do for corner in $(3); do echo $$bench $$corner; done; done | \
		xargs -P $(JOBS) -n 2 sh -c '$(SIGNOFF) sim $(1) $$0 --corner $$1 -j 1 --out $(4)/run/$$0.$$1 \
			> $(4)/$$0.$$1.out 2>&1; true'
	for bench in $(2); do for corner in $(3); do \
		grep -v '^Not a sign-off' $(4)/$$bench.$$corner.out || true; \
	done > $(4)/$$bench.txt; done
endef

blocks: tools
	$(call sweep,$(DESIGN_CONFIG),$(BLOCK_BENCHES),$(CORNERS),build/blocks)
	$(PYTHON) -m gainlaw.blocks build/blocks $(BLOCK_BENCHES) > doc/block_benches.md

# matching decomposition over 30 mismatch samples, writes doc/matching.md
MATCHING_OUT ?= build/matching

matching: tools
	rm -rf $(MATCHING_OUT)
	$(SIGNOFF) sim $(DESIGN_CONFIG) matching --corner tt --samples 30 -j 2 --out $(MATCHING_OUT)
	$(PYTHON) -m gainlaw.matching $(MATCHING_OUT)/spec/matching doc/matching.md

# each block's shortest bench at the crossings of the ranges that no sign-off corner covers,
# recorded in doc/crossings.md
CROSSINGS := ff_hot_low ff_hot_rc_high ff_cold_rc_high ss_cold_rc_low ss_hot_rc_low ss_cold_high
CROSSING_BENCHES := squarer squarer_step loopstep bias wake scaler summer trimdac outstage startup

# the wake-up at x = 6 alone at the mixed-process corners, into its own folder; its rows run each
# corner at 3.0 and 3.6 V
MIXED := sf_cold sf_hot fs_cold fs_hot

crossings: tools
	$(call sweep,benches/crossings.toml,$(CROSSING_BENCHES),$(CROSSINGS),build/crossings)
	$(call sweep,benches/crossings.toml,wakeup,$(MIXED),build/crossings/mixed)
	cp build/crossings/mixed/wakeup.txt build/crossings/wakeup.txt
	$(PYTHON) -m gainlaw.blocks --crossings build/crossings $(CROSSING_BENCHES) wakeup > doc/crossings.md

# the model's parameters at eight temperatures, then its fine sweeps, TGC ramp, noise and mismatch,
# recorded in doc/model.md with its plots
MODEL_TEMPS := -40,-15,0,27,55,85,105,125

model: tools layout $(VENV)/plot.stamp
	rm -rf build/model
	$(SIGNOFF) sim benches/model.toml model_sweep --corner tt --at temp=$(MODEL_TEMPS) -j $(JOBS) --out build/model
	$(VENV)/bin/python -m gainlaw.model sweeps build/model doc

# the datasheet's plots from a finished sign-off run of signoff/gainlaw.toml (make test or .ci/run)
SIGNOFF_RUN ?= build/signoff/gainlaw

datasheet: $(VENV)/plot.stamp
	$(VENV)/bin/python -m gainlaw.plot corners $(SIGNOFF_RUN) doc/transfer_corners.png
	$(VENV)/bin/python -m gainlaw.plot mismatch $(SIGNOFF_RUN) doc/mismatch_samples.png
	$(VENV)/bin/python -m gainlaw.plot wakeup $(SIGNOFF_RUN) doc/wakeup_corners.png

tools:
	@for tool in ngspice magic $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)

$(VENV)/test.stamp: $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest
	touch $@

$(VENV)/plot.stamp: $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy matplotlib
	touch $@

clean:
	rm -rf build
