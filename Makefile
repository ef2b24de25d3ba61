PYTHON ?= python3
VENV := build/venv
SIGNOFF ?= signoff
CONFIG := signoff/gainlaw.toml
TRANSFER_RAW := build/signoff/gainlaw.sim.transfer/spec/transfer/tt/transfer.raw

.PHONY: transfer test check tools clean

# main job: the typical transfer sweep and its plot
transfer: $(VENV)/plot.stamp tools
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt
	$(VENV)/bin/python -m gainlaw.plot transfer $(TRANSFER_RAW) doc/transfer_tt.png

# measurement tests, then the whole sign-off
test: $(VENV)/test.stamp tools
	$(VENV)/bin/python -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

check: test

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
