PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EYE_RUN := build/signoff/soutx.sim.eye40/spec/eye40/tt

.PHONY: all eye tables sources probes layout test check clean

all: check

# 40 Gb/s eye at typical, printed and plotted for the README
eye:
	signoff sim signoff/soutx.toml eye40 --corner tt --samples 0
	$(PYTHON) -m measure.eye $(EYE_RUN)/eye40.raw --rate 40e9 --pattern prbs7 --plot doc/plots/eye40_tt.png
	@echo "eye plot: doc/plots/eye40_tt.png"

# sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m sizing.tables

# generated bench files
sources:
	$(PYTHON) bench/lib/gen_sources.py

probes:
	$(PYTHON) -m measure.devices probes

# drawn eam_core into build/gds; the script also redraws doc/plots/eam_core_layout.png
layout:
	$(PYTHON) layout/eam_core.py

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
