# gayal-front: build, simulate and sign off.
#   make layout the drawn core, build/gds/lna_core.gds (make picture: its PNG in doc/)
#   make sim    the whole macro at typical: per-code S11, S21, NF and power, and the wake-up, as a table
#   make crossings  the short benches at the corner crossings beyond the signed-off corners (not in CI)
#   make test   what CI runs: build from source, the measurement tests, signoff run on every
#               configuration in signoff/, and the pending list
SHELL := /bin/bash
PY    := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build venv layout picture sim crossings test pytest signoff pending clean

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

# The drawn core, by klayout.db with the kit's PCells (one block a script, lna_core.py places them).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
build/gds/lna_core.gds: layout/lna_core.py layout/lna_rf.py layout/lna_bias.py layout/lna_dac.py layout/shapes.py
	mkdir -p build/gds
	klayout -zz -r layout/lna_core.py

layout: build/gds/lna_core.gds

# The layout picture of the datasheet (doc/lna_core_layout.png, generated, committed).
picture: build/gds/lna_core.gds
	klayout -zz -r layout/snapshot.py

build: venv build/wake_seq.vvp layout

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

# The corner crossings beyond the signed-off corners (benches/crossings.toml), outside CI: the short
# benches once at each, their row lines into build/crossings/rows.txt.
CROSSINGS := ff_lowv_hot ss_highv_cold ss_bcs_hot ss_bcs_cold ff_wcs_hot ff_wcs_cold
crossings: build
	@mkdir -p build/crossings; : > build/crossings/rows.txt
	@set -e; for c in $(CROSSINGS); do for b in sp noise stab pd; do \
	  signoff sim benches/crossings.toml $$b --corner $$c --samples 0 --out build/crossings/$$c-$$b > build/crossings/$$c-$$b.log 2>&1 \
	    || { tail -20 build/crossings/$$c-$$b.log; exit 1; }; \
	  grep '^row ' build/crossings/$$c-$$b.log | sed "s/^/$$c $$b: /" >> build/crossings/rows.txt; done; done
	@cat build/crossings/rows.txt

clean:
	rm -rf build spec
