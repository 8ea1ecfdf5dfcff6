PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EYE_RUN := build/signoff/soutx.sim.eye40/spec/eye40/tt_vbias2_1.7_vdd_2.5
EYE_PLOT := build/plots/eye40_tt.png
# parallel ngspice runs of the benches outside CI
JOBS ?= 2
OUTSIDE := bench/outside.toml
CROSSING_CASES := ss_cold_low_high,ss_cold_high_low,ff_hot_low,res_bcs_hbt_wcs,res_wcs_hbt_bcs
CROSSING_CASES := $(CROSSING_CASES),ss_hot_res_bcs,ss_hot_passives_bcs,ss_hot_low_high_passives_bcs,ss_cold_low_high_res_bcs
CROSSING_BENCHES := blevel lstb bloop idle eye40 stab trim
POWERUP_CORNERS := tt,ss_cold,ff_cold
POWERUP_SUPPORTED := --at sequence=1,2,3
POWERUP_FAST := --at ramp=1e-7 --at vbias1_first=0,1 --at en_tied=0,1 --at stagger=0,1e-7,1e-6
POWERUP_SLOW := --at ramp=1e-5 --at vbias1_first=0,1 --at en_tied=0,1 --at stagger=2e-6,4e-6,7e-6,1e-5
POWERUP_RUNS := supported fast slow
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
SIGNOFF_VALUES := build/signoff/soutx/spec/values.csv

.PHONY: all eye tables sources probes layout extracted model bench-inputs rebuilt test check clean crossings powerup-staggered enable-data prbs15 bondwire datasheet records-text

all: check

# 40 Gb/s eye at typical, printed and plotted into build/plots; the nominal rails alone, so that
# the rail crossings at tt are not run again
eye: bench-inputs
	signoff sim signoff/soutx.toml eye40 --corner tt --samples 0 --at vdd=2.5 --at vbias2=1.7
	@mkdir -p $(dir $(EYE_PLOT))
	$(PYTHON) -m measure.eye $(EYE_RUN)/eye40.raw --rate 40e9 --pattern prbs7 --plot $(EYE_PLOT)
	@echo "eye plot: $(EYE_PLOT)"

# sizing tables from ngspice sweeps and from sampled runs of the kit's mismatch models
tables:
	$(PYTHON) -m sizing.tables
	$(PYTHON) -m sizing.mismatch

# generated bench files
sources:
	$(PYTHON) bench/lib/gen_sources.py

# the drawn core is simulated flat, so its inner nets take their extracted names
probes:
	$(PYTHON) -m measure.devices probes --drawn eam_core

# drawn eam_core into build/gds; the script also redraws doc/plots/eam_core_layout.png
layout:
	$(PYTHON) layout/eam_core.py

# Magic's netlist of the drawn core with its parallel fingers merged, which the whole IP's benches
# simulate; the core's own configuration signs off on Magic's netlist as it is
extracted: layout
	signoff extract signoff/eam_core.toml eam_core
	$(PYTHON) layout/parallel.py build/extracted/eam_core.spice build/extracted/eam_core_merged.spice

# the behavioural model, which the model bench loads through spice.osdi
model: build/model/soutx.osdi

build/model/soutx.osdi: model/soutx.va
	@mkdir -p build/model
	openvaf model/soutx.va -o $@

# what every bench of signoff/soutx.toml loads
bench-inputs: extracted model

# the committed generated files, made again into build/rebuilt, which the sign-off compares
rebuilt:
	$(PYTHON) bench/lib/gen_sources.py --out build/rebuilt/sources
	$(PYTHON) -m measure.devices probes --drawn eam_core --out build/rebuilt/probes.spice
	$(PYTHON) -m sizing.tables --build build/rebuilt/sizing_run --tables build/rebuilt/sizing --plots build/rebuilt/plots
	$(PYTHON) -m sizing.mismatch --build build/rebuilt/mismatch_run --tables build/rebuilt/sizing --plots build/rebuilt/plots

test:
	$(PYTHON) -m pytest -q tests

check: test bench-inputs rebuilt
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== datasheet from the reports"
	$(PYTHON) -m measure.datasheet --out build/datasheet
	@echo "== signoff/pending"
	@cat signoff/pending

# Outside CI: each block's shortest bench at the crossings, recorded in doc/crossings.rst
crossings: bench-inputs
	@mkdir -p build/crossings
	signoff sim $(OUTSIDE) $(CROSSING_BENCHES) -j $(JOBS) --corner $(CROSSING_CASES) --out build/crossings/run \
		> build/crossings/sim.log 2>&1; status=$$?; cat build/crossings/sim.log; \
		$(PYTHON) -m measure.record crossings --config $(OUTSIDE) --values build/crossings/run/spec/values.csv \
		--log build/crossings/sim.log --command "make crossings" --out doc/crossings.rst && exit $$status

# Outside CI: the supported sequence, and the rails staggered in either order in 100 ns and 10 us ramps,
# EN low or tied high, recorded in doc/powerup.rst
powerup-staggered: bench-inputs
	@mkdir -p build/powerup
	status=0; \
	signoff sim $(OUTSIDE) powerup_sequence -j $(JOBS) --corner $(POWERUP_CORNERS) $(POWERUP_SUPPORTED) --out build/powerup/supported \
		> build/powerup/supported.log 2>&1 || status=1; \
	signoff sim $(OUTSIDE) powerup_staggered -j $(JOBS) --corner $(POWERUP_CORNERS) $(POWERUP_FAST) --out build/powerup/fast \
		> build/powerup/fast.log 2>&1 || status=1; \
	signoff sim $(OUTSIDE) powerup_staggered -j $(JOBS) --corner $(POWERUP_CORNERS) $(POWERUP_SLOW) --out build/powerup/slow \
		> build/powerup/slow.log 2>&1 || status=1; \
	for run in $(POWERUP_RUNS); do cat build/powerup/$$run.log; done; \
	$(PYTHON) -m measure.record powerup --config $(OUTSIDE) \
		$(foreach run,$(POWERUP_RUNS),--values build/powerup/$(run)/spec/values.csv --log build/powerup/$(run).log) \
		--command "make powerup-staggered" --out doc/powerup.rst && exit $$status

# Outside CI: the enable time with PRBS7 throughout, at ff_cold's devices at 95 C over the rail
# crossings and after a disable of 5 and 40 ns at ss_hot's low crossing, the two benches at once with
# JOBS runs each, recorded in doc/enable.rst
enable-data: bench-inputs
	@mkdir -p build/enable
	status=0; \
	signoff sim $(OUTSIDE) enable_data -j $(JOBS) --corner ff_cold --out build/enable/hot \
		> build/enable/hot.log 2>&1 & hot=$$!; \
	signoff sim $(OUTSIDE) reenable_data -j $(JOBS) --corner ss_hot --out build/enable/redisable \
		> build/enable/redisable.log 2>&1 & again=$$!; \
	wait $$hot || status=1; wait $$again || status=1; \
	cat build/enable/hot.log build/enable/redisable.log; \
	$(PYTHON) -m measure.record enable --config $(OUTSIDE) \
		--values build/enable/hot/spec/values.csv --log build/enable/hot.log \
		--values build/enable/redisable/spec/values.csv --log build/enable/redisable.log \
		--command "make enable-data" --out doc/enable.rst && exit $$status

# Outside CI: the model fitted at each corner, then a PRBS15 period at 40 and 50 Gb/s, recorded in doc/prbs15.rst
prbs15: bench-inputs
	@mkdir -p build/prbs15
	signoff sim $(OUTSIDE) prbs15 -j $(JOBS) --corner $(MODEL_CORNERS) --out build/prbs15/run \
		> build/prbs15/sim.log 2>&1; status=$$?; cat build/prbs15/sim.log; \
		$(PYTHON) -m measure.model_record prbs15 --run build/prbs15/run --log build/prbs15/sim.log \
		--corners $(MODEL_CORNERS) --command "make prbs15" --out doc/prbs15.rst && exit $$status

# Outside CI: bondwires of 100 to 300 pH on the model at tt and at the worst eye corner of the last
# sign-off report (every corner without one), recorded in doc/bondwire.rst
bondwire: bench-inputs
	@mkdir -p build/bondwire
	corners=$$($(PYTHON) -m measure.model_record corners --report $(SIGNOFF_VALUES)) || exit 1; \
		signoff sim $(OUTSIDE) bondwire -j $(JOBS) --corner $$corners --out build/bondwire/run \
		> build/bondwire/sim.log 2>&1; status=$$?; cat build/bondwire/sim.log; \
		$(PYTHON) -m measure.model_record bondwire --run build/bondwire/run --log build/bondwire/sim.log \
		--corners $$corners --report $(SIGNOFF_VALUES) --command "make bondwire" --out doc/bondwire.rst && exit $$status

# doc/crossings.rst, doc/powerup.rst and doc/enable.rst written again from their tables with the generator's text, without a run
records-text:
	$(PYTHON) -m measure.record crossings --config $(OUTSIDE) --rewrite --out doc/crossings.rst
	$(PYTHON) -m measure.record powerup --config $(OUTSIDE) --rewrite --out doc/powerup.rst
	$(PYTHON) -m measure.record enable --config $(OUTSIDE) --rewrite --out doc/enable.rst

# doc/datasheet.rst and its plots from the last sign-off reports and the records in doc/
datasheet:
	$(PYTHON) -m measure.datasheet --out doc

clean:
	rm -rf build
