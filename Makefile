# RIMDET build, main run and tests

PYTHON ?= python3
CONFIG := signoff/rimdet.toml
SEQ_NETLIST := build/seq/rimdet_seq.spice
SWEEP_RUN := build/signoff/rimdet.sim.sweep/spec/sweep/tt

.PHONY: all seq sweep test unit signoff cases prbs cputime clean

all: sweep

# sequencer: RTL to kit cells to a SPICE subcircuit
seq: $(SEQ_NETLIST)

build/seq/rimdet_seq.v build/seq/rimdet_seq.json &: rtl/rimdet_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

$(SEQ_NETLIST): build/seq/rimdet_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py build/seq/rimdet_seq.json $@

# main run: whole circuit at tt, sine stepped up and down across the threshold
sweep: seq
	signoff sim $(CONFIG) sweep --corner tt
	$(PYTHON) scripts/plot_sweep.py $(SWEEP_RUN)/sweep_los.txt doc/los_sweep.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: seq
	signoff run $(CONFIG)

# CPU time of every bench at every corner, and the logic's share of a whole-circuit run (not in CI)
cputime: seq
	$(PYTHON) scripts/cputime.py

# generated inputs, committed with their generators
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_loop_cases.py

prbs:
	$(PYTHON) scripts/prbs7.py benches/prbs7.inc

clean:
	rm -rf build
