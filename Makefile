PYTHON ?= python3
VENV := build/venv
SIGNOFF ?= signoff
CONFIG := signoff/gainlaw.toml
TRANSFER_RAW := build/signoff/gainlaw.sim.transfer/spec/transfer/tt/transfer.raw

.PHONY: transfer test check blocks tools clean

# main job: the typical transfer sweep and its plot
transfer: $(VENV)/plot.stamp tools
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt
	$(VENV)/bin/python -m gainlaw.plot transfer $(TRANSFER_RAW) doc/transfer_tt.png

# measurement tests, then the whole sign-off
test: $(VENV)/test.stamp tools
	$(VENV)/bin/python -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

check: test

# block benches at the four corners, one background job a bench
BLOCK_BENCHES := squarer squarer_step loopstep headroom bias wake scaler summer trimdac outstage
CORNERS := tt ss_cold ss_hot ff_hot ff_cold

blocks: tools
	mkdir -p build/blocks
	for bench in $(BLOCK_BENCHES); do \
		( for corner in $(CORNERS); do \
			$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner 2>&1 | grep -v '^Not a sign-off' || true; \
		done > build/blocks/$$bench.txt ) & \
	done; wait
	$(PYTHON) -m gainlaw.blocks build/blocks $(BLOCK_BENCHES) > doc/block_benches.md

tools:
	@for tool in ngspice $(SIGNOFF); do \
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
