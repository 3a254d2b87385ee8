# gayal-front: build, simulate and sign off.
#   make sim    the whole macro at typical: per-code S11, S21, NF and power, and the wake-up, as a table
#   make test   what CI runs: build from source, the measurement tests, signoff run on every
#               configuration in signoff/, and the pending list
SHELL := /bin/bash
PY    := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build venv sim test pytest signoff pending clean

all: build

venv: .venv/done
.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The sequencer, compiled for ngspice's d_cosim (Icarus, simulation="ivlng").
build/wake_seq.vvp: rtl/wake_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build: venv build/wake_seq.vvp

pytest: build
	$(PY) -m pytest -q tests

# signoff run, whole, on each configuration; SIGNOFF OPEN (all that fails is pending) exits 0.
signoff: build
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (rows not met or not built yet)"; cat signoff/pending

test: pytest signoff pending

# The whole macro at typical, benches one by one, then the table.
sim: build
	@set -e; for b in sp noise wake; do signoff sim signoff/gayal_front.toml $$b --corner tt --samples 0 --out build/sim/$$b > build/sim_$$b.log 2>&1 || { tail -20 build/sim_$$b.log; exit 1; }; done
	$(PY) benches/sim_table.py build/sim

clean:
	rm -rf build spec
