# RIMDET build, main run and tests

PYTHON ?= python3
CONFIG := signoff/rimdet.toml
SEQ_NETLIST := build/seq/rimdet_seq.spice
SWEEP_RUN := build/signoff/rimdet.sim.sweep/spec/sweep/tt

.PHONY: all seq sweep test unit signoff cases prbs mismatch clean

all: sweep

# sequencer: RTL to kit cells to a SPICE subcircuit
seq: $(SEQ_NETLIST)

build/seq/rimdet_seq.v: rtl/rimdet_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

$(SEQ_NETLIST): build/seq/rimdet_seq.v scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py build/seq/rimdet_seq.v $@

# main run: whole circuit at tt, sine stepped up and down across the threshold
sweep: seq
	signoff sim $(CONFIG) sweep --corner tt
	$(PYTHON) scripts/plot_sweep.py $(SWEEP_RUN)/sweep_los.txt doc/los_sweep.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: seq
	signoff run $(CONFIG)

# clear-level spread by device group, from the schematic; not part of CI
# The nominal runs only supply the deck, netlist and sweep, which the script checks, so a failed trip
# search there does not stop the target.
MISMATCH := build/mismatch
MISMATCH_CORNERS := ff_hot tt
MISMATCH_JOBS ?= 3

mismatch:
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim $(CONFIG) threshold --corner $$corner -j 1 --samples 0 --out $(MISMATCH)/nominal-$$corner || true; \
	done
	$(PYTHON) scripts/mismatch.py -j $(MISMATCH_JOBS) --out $(MISMATCH) \
		$(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH)/nominal-$(corner)/spec/threshold/$(corner))

# generated inputs, committed with their generators
cases:
	$(PYTHON) tests/cases/make_cases.py

prbs:
	$(PYTHON) scripts/prbs7.py benches/prbs7.inc

clean:
	rm -rf build
