# RIMDET build, main run and tests

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/rimdet.toml
CORE_CONFIG := signoff/rimdet_core.toml
CORE_GDS := build/layout/rimdet_core.gds
SEQ_NETLIST := build/seq/rimdet_seq.spice
SWEEP_RUN := build/signoff/sweep

# sine amplitudes at the source (V peak differential), about 1 mV apart around each static level
RISING := 0.044,0.0455,0.047,0.0485
FALLING := 0.03,0.031,0.032,0.033

.PHONY: all seq layout layout-image sweep test unit signoff cases prbs cputime crossings mismatch clean \
	model-params model-frequency model-prbs model-record seq-flow \
	datasheet-plots datasheet-run-name datasheet-table datasheet-levels datasheet-mismatch datasheet-waves datasheet-loop \
	datasheet-settle

all: sweep

# sequencer: RTL to kit cells to a SPICE subcircuit
seq: $(SEQ_NETLIST)

build/seq/rimdet_seq.v build/seq/rimdet_seq.json &: rtl/rimdet_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

$(SEQ_NETLIST): build/seq/rimdet_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py build/seq/rimdet_seq.json $@

# core layout, redrawn every time because it takes a second
layout:
	$(PYTHON_EXE) layout/rimdet_core.py $(CORE_GDS)

# picture of the core for the documents (not in CI)
layout-image: layout
	$(PYTHON_EXE) layout/core_image.py $(CORE_GDS) doc/rimdet_core_layout.png

# main run: whole circuit at tt, one amplitude a run from either side of the loop, and the static levels
sweep: seq layout
	mkdir -p $(SWEEP_RUN)
	signoff sim $(CONFIG) threshold --corner tt --samples 0 -j 1 --out $(SWEEP_RUN)/threshold \
		> $(SWEEP_RUN)/threshold.txt 2>&1 & levels=$$!; \
	signoff sim $(CONFIG) sweep --corner tt --at branch=0 --at amplitude=$(RISING) -j 4 --out $(SWEEP_RUN)/rising \
		> $(SWEEP_RUN)/rising.txt 2>&1 & rising=$$!; \
	signoff sim $(CONFIG) sweep --corner tt --at branch=1 --at amplitude=$(FALLING) -j 4 --out $(SWEEP_RUN)/falling \
		> $(SWEEP_RUN)/falling.txt 2>&1; falling=$$?; \
	wait $$rising; rising=$$?; wait $$levels; levels=$$?; \
	cat $(SWEEP_RUN)/threshold.txt $(SWEEP_RUN)/rising.txt $(SWEEP_RUN)/falling.txt; \
	test $$levels$$rising$$falling = 000
	$(PYTHON) scripts/plot_sweep.py doc/los_sweep.png $(SWEEP_RUN)/rising.txt $(SWEEP_RUN)/falling.txt \
		--levels $(SWEEP_RUN)/threshold.txt --commit $$(git describe --always --dirty)

test: unit signoff

unit: seq
	$(PYTHON) -m pytest -q tests

# the core's own run first, and both runs always
signoff: seq layout
	signoff run $(CORE_CONFIG); core=$$?; signoff run $(CONFIG); main=$$?; test $$core$$main = 00

# CPU time of every bench at every corner, and the logic's share of a whole-circuit run (not in CI)
cputime: seq layout
	$(PYTHON) scripts/cputime.py

# each block's shortest bench once at the crossings of process, supply, temperature and passives (not in CI)
CROSSINGS := crossings/rimdet_crossings.toml
CROSSING_RUNS := build/crossings
CROSSING_CORNERS := ss_cold_rc_typ ff_hot_low_vdd ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := bias stability threshold supply
CROSSING_HOT_CORNERS := fs_hot_low_vdd_rc_high ss_hot_low_vdd_rc_high
CROSSING_HOT_BENCHES := response wakeup_time
CROSSING_JOBS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)/$(corner))) \
	$(foreach bench,$(CROSSING_HOT_BENCHES),$(foreach corner,$(CROSSING_HOT_CORNERS),$(bench)/$(corner)))

# four single-threaded runs at a time, and a failed run leaves the others going
crossings: seq layout
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	for job in $(CROSSING_JOBS); do echo $$job | tr / ' '; done | \
		xargs -P 4 -n 2 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 --samples 0 -j 1 \
			--out $(CROSSING_RUNS)/$$0-$$1 > $(CROSSING_RUNS)/$$0-$$1.txt 2>&1 || echo "$$0 $$1 failed"' \
		> $(CROSSING_RUNS)/failed.txt
	for job in $(CROSSING_JOBS); do cat $(CROSSING_RUNS)/$$(echo $$job | tr / -).txt; done
	cat $(CROSSING_RUNS)/failed.txt
	test ! -s $(CROSSING_RUNS)/failed.txt

# clear-level spread by device group, from the schematic; not part of CI
# The nominal runs only supply the deck, netlist and sweep, which the script checks, so a failed trip
# search there does not stop the target.
MISMATCH := build/mismatch
MISMATCH_CORNERS := ff_hot tt
MISMATCH_JOBS ?= 3

# on the schematic, whose squarer subcircuits name the device groups; the extracted core is flat
mismatch: seq
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim $(CONFIG) threshold --corner $$corner --schematic -j 1 --samples 0 --out $(MISMATCH)/nominal-$$corner || true; \
	done
	$(PYTHON) scripts/mismatch.py -j $(MISMATCH_JOBS) --out $(MISMATCH) \
		$(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH)/nominal-$(corner)/spec/threshold/$(corner))

# generated inputs, committed with their generators
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_loop_cases.py

prbs:
	$(PYTHON) scripts/prbs7.py benches/prbs7.inc

clean:
	rm -rf build

# model records too long for CI, on the parameters of the model bench's block runs at tt (not in CI)
MODEL_RUNS := build/model
MODEL_BENCH := $(MODEL_RUNS)/bench/spec/model/tt

model-params: seq layout
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(MODEL_RUNS)/bench

$(MODEL_BENCH)/model.params:
	$(MAKE) model-params

model-frequency: $(MODEL_BENCH)/model.params
	$(PYTHON) scripts/model_records.py frequency $(MODEL_BENCH) --out $(MODEL_RUNS)/frequency

model-prbs: $(MODEL_BENCH)/model.params
	$(PYTHON) scripts/model_records.py prbs $(MODEL_BENCH) --out $(MODEL_RUNS)/prbs

model-record: $(MODEL_BENCH)/model.params
	$(PYTHON) scripts/model_records.py record $(MODEL_BENCH) --out $(MODEL_RUNS)/record

# sequencer through the stock OpenROAD flow, with the bench's slow and fast timing
seq-flow:
	$(PYTHON) benches/seq_flow.py --out build/seq_flow

# datasheet curves and table (not in CI)
# DATASHEET_SPEC is the spec folder of a whole signoff run, which the table and the mismatch plot read;
# DATASHEET_RUN names that run in the document, for example "the clean-clone run of commit 5595efd".
DATASHEET_RUNS := build/datasheet
DATASHEET_SPEC ?= build/signoff/rimdet/spec
DATASHEET_RUN ?=
DATASHEET_JOBS ?= 3
DATASHEET_COMMIT = $$(git describe --always --dirty)
DATASHEET_CORNERS := tt_m40c tt_0c tt tt_85c tt_125c tt_1v62 tt_1v98
DATASHEET_RISING := 0.045,0.046,0.047,0.048
DATASHEET_FALLING := 0.031,0.032,0.033,0.034,0.036,0.039,0.042

datasheet-plots: datasheet-levels datasheet-mismatch datasheet-waves datasheet-loop

datasheet-run-name:
	@test -n "$(DATASHEET_RUN)" || { echo "set DATASHEET_RUN to the run that $(DATASHEET_SPEC) comes from"; exit 1; }

datasheet-table: datasheet-run-name
	$(PYTHON) scripts/datasheet_table.py $(DATASHEET_SPEC) --run "$(DATASHEET_RUN)" --write doc/datasheet.rst

# static levels at tt over temperature and supply, from the crossings configuration
datasheet-levels: layout
	mkdir -p $(DATASHEET_RUNS)
	for corner in $(DATASHEET_CORNERS); do echo $$corner; done | \
		xargs -P $(DATASHEET_JOBS) -n 1 sh -c 'signoff sim $(CROSSINGS) threshold --corner $$0 --samples 0 -j 1 \
			--out $(DATASHEET_RUNS)/threshold-$$0 > $(DATASHEET_RUNS)/threshold-$$0.txt 2>&1 || echo "$$0 failed"' \
		> $(DATASHEET_RUNS)/threshold-failed.txt
	cat $(DATASHEET_RUNS)/threshold-failed.txt
	test ! -s $(DATASHEET_RUNS)/threshold-failed.txt
	$(PYTHON) scripts/plot_levels.py doc/datasheet_levels.png \
		$(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_RUNS)/threshold-$(corner).txt) --config $(CROSSINGS) \
		--caption "threshold bench, tt devices and passives, no mismatch, extracted core, other blocks schematic, commit $(DATASHEET_COMMIT)"

datasheet-mismatch: datasheet-run-name
	$(PYTHON) scripts/plot_mismatch.py doc/datasheet_mismatch.png $(DATASHEET_SPEC) \
		--caption "threshold samples of $(DATASHEET_RUN), extracted core, other blocks schematic"

# waveforms of a by-hand deck on the models and cells of a nobias run, with the levels of the tt threshold run
$(DATASHEET_RUNS)/threshold-tt.txt: | layout
	mkdir -p $(DATASHEET_RUNS)
	signoff sim $(CROSSINGS) threshold --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/threshold-tt > $@.part 2>&1
	mv $@.part $@

datasheet-waves: seq layout $(DATASHEET_RUNS)/threshold-tt.txt
	signoff sim $(CONFIG) nobias --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/nobias > $(DATASHEET_RUNS)/nobias.txt 2>&1
	$(PYTHON) scripts/datasheet_wave.py $(DATASHEET_RUNS)/nobias --levels $(DATASHEET_RUNS)/threshold-tt.txt \
		--out $(DATASHEET_RUNS)/wave > $(DATASHEET_RUNS)/wave.txt
	cat $(DATASHEET_RUNS)/wave.txt
	$(PYTHON) scripts/plot_waves.py doc/datasheet_waves.png $(DATASHEET_RUNS)/wave/response_wave.txt \
		--caption "benches/response_wave.sp at tt, commit $(DATASHEET_COMMIT), extracted core, other blocks schematic, logic as kit cells"

# LOS loop of the whole circuit at tt, the rising branch on one core and the falling branch on two
datasheet-loop: seq layout $(DATASHEET_RUNS)/threshold-tt.txt
	mkdir -p $(DATASHEET_RUNS)/sweep
	signoff sim $(CONFIG) sweep --corner tt --at branch=0 --at amplitude=$(DATASHEET_RISING) -j 1 \
		--out $(DATASHEET_RUNS)/sweep/rising > $(DATASHEET_RUNS)/sweep/rising.txt 2>&1 & rising=$$!; \
	signoff sim $(CONFIG) sweep --corner tt --at branch=1 --at amplitude=$(DATASHEET_FALLING) -j 2 \
		--out $(DATASHEET_RUNS)/sweep/falling > $(DATASHEET_RUNS)/sweep/falling.txt 2>&1; falling=$$?; \
	wait $$rising; rising=$$?; \
	cat $(DATASHEET_RUNS)/sweep/rising.txt $(DATASHEET_RUNS)/sweep/falling.txt; \
	test $$rising$$falling = 00
	$(PYTHON) scripts/plot_sweep.py doc/datasheet_loop.png $(DATASHEET_RUNS)/sweep/rising.txt \
		$(DATASHEET_RUNS)/sweep/falling.txt --levels $(DATASHEET_RUNS)/threshold-tt.txt \
		--caption "sweep bench at tt, commit $(DATASHEET_COMMIT), extracted core, other blocks schematic, logic as kit cells"

# the loop's falling branch with the step 25 us after EN, once the macro has settled, on the nobias run's cells
DATASHEET_SETTLE := 0.033 0.034 0.036

datasheet-settle: $(DATASHEET_RUNS)/threshold-tt.txt
	test -f $(DATASHEET_RUNS)/nobias/spec/nobias/tt/run.sp || \
		signoff sim $(CONFIG) nobias --corner tt --samples 0 -j 1 --out $(DATASHEET_RUNS)/nobias > $(DATASHEET_RUNS)/nobias.txt 2>&1
	for amplitude in $(DATASHEET_SETTLE); do echo $$amplitude; done | \
		xargs -P $(DATASHEET_JOBS) -n 1 sh -c '$(PYTHON) scripts/datasheet_wave.py $(DATASHEET_RUNS)/nobias --deck settle_wave.sp \
			--param amplitude=$$0 --out $(DATASHEET_RUNS)/settle-$$0 > $(DATASHEET_RUNS)/settle-$$0.txt 2>&1 || echo "$$0 failed"' \
		> $(DATASHEET_RUNS)/settle-failed.txt
	for amplitude in $(DATASHEET_SETTLE); do cat $(DATASHEET_RUNS)/settle-$$amplitude.txt; done
	cat $(DATASHEET_RUNS)/settle-failed.txt
	test ! -s $(DATASHEET_RUNS)/settle-failed.txt
