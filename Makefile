# gayal-front: build, simulate and sign off.
#   make layout the drawn core, output match and tank, build/gds/lna_core.gds, lna_out.gds and lna_tank.gds
#               (make picture: their PNG in doc/)
#   make sim    the whole macro at typical: per-code S11, S21, NF and power, and the wake-up, as a table
#               (each bench reported with its time as it ends)
#   make crossings  the short benches at the corner crossings beyond the signed-off corners (not in CI)
#   make nfc    the model bench at every corner, then model/n_fc.txt: the N_FC that the bias settling needs
#   make iip3   the model's IIP3 on every gain code at tt
#   make touchstone  one .s2p a gain code in build/touchstone (extracted core, tt; with iip3, one model-tt run)
#   make nf-schematic  NF of the schematic at every corner, for the datasheet's guaranteed NF
#   make absmax the strong-input bench over burst levels at the worst code and corner of the last run
#   make datasheet   doc/datasheet/ (tables and plots) from the last whole signoff run, nf-schematic, absmax
#   make test   what CI runs: build from source, the measurement tests, signoff run on every
#               configuration in signoff/, and the pending list
SHELL := /bin/bash
PY    := .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build venv layout flow picture sim crossings nfc model-tt touchstone iip3 nf-schematic absmax datasheet test pytest signoff pending clean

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

# The drawn core, output match and tank, by klayout.db with the kit's PCells (one block a script, lna_core.py
# places the core's).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
# The kit's PCell library writes fixed file names into the temporary folder at start-up, so two
# KLayout runs at once (signoff builds planted faults side by side) must not share it.
KLAYOUT := tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r
KLAYOUT_END := ; rc=$$?; rm -rf $$tmp; exit $$rc
build/gds/lna_core.gds: layout/lna_core.py layout/lna_rf.py layout/lna_bias.py layout/lna_dac.py layout/shapes.py
	mkdir -p build/gds
	$(KLAYOUT) layout/lna_core.py $(KLAYOUT_END)

build/gds/lna_out.gds: layout/lna_out.py layout/shapes.py
	mkdir -p build/gds
	$(KLAYOUT) layout/lna_out.py $(KLAYOUT_END)

build/gds/lna_tank.gds: layout/lna_tank.py layout/lna_dac.py layout/shapes.py
	mkdir -p build/gds
	$(KLAYOUT) layout/lna_tank.py $(KLAYOUT_END)

layout: build/gds/lna_core.gds build/gds/lna_out.gds build/gds/lna_tank.gds

# The layout pictures (doc/*_layout.png, generated, committed).
picture: build/gds/lna_core.gds build/gds/lna_out.gds build/gds/lna_tank.gds
	$(KLAYOUT) layout/snapshot.py $(KLAYOUT_END)

# The sequencer through the stock ORFS flow (flow/run_flow.sh, about a minute on two threads), and its
# cells as SPICE for the pd deck; ip/wake_seq_cells.sp is a copy of that file, committed and held
# equal to it by signoff ([[rebuilt]]).
FLOW_RESULTS := build/flow/results/ihp-sg13g2/wake_seq/base
$(FLOW_RESULTS)/6_final.v: rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc flow/pdn.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/run_flow.sh
	flow/run_flow.sh

build/flow/wake_seq_cells.sp: $(FLOW_RESULTS)/6_final.v flow/write_spice.py
	python3 flow/write_spice.py

flow: build/flow/wake_seq_cells.sp

build: venv build/wake_seq.vvp layout flow

pytest: build
	$(PY) -m pytest -q tests

# signoff run, whole, on each configuration; SIGNOFF OPEN (all that fails is pending) exits 0.
signoff: build
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (rows not met or not built yet)"; cat signoff/pending

test: pytest signoff pending

# The whole macro at typical: four benches side by side, each reported as it ends, then the table.
sim: build
	@bash benches/sim.sh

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

# N_FC from the model: the model bench at every corner, then model/n_fc.txt (generated, committed).
NFC_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
nfc: build
	@mkdir -p build/nfc
	@set -e; for c in $(NFC_CORNERS); do \
	  signoff sim signoff/gayal_front.toml model --corner $$c --samples 0 --out build/nfc/$$c > build/nfc/$$c.log 2>&1 \
	    || { tail -20 build/nfc/$$c.log; exit 1; }; done
	$(PY) -m model.n_fc build/nfc

# The model bench at tt alone (build/model_tt), read by the next two targets.
MODEL_TT := build/model_tt/spec/model/tt
model-tt: build
	@mkdir -p build/model_tt
	@signoff sim signoff/gayal_front.toml model --corner tt --samples 0 --out build/model_tt > build/model_tt.log 2>&1 \
	  || { tail -20 build/model_tt.log; exit 1; }

# One Touchstone file a gain code (build/touchstone), from the model bench's sp sweep at tt.
touchstone: model-tt
	$(PY) -m model.touchstone $(MODEL_TT) build/touchstone

# The model's IIP3 across the gain codes at tt, against the stretch target of -12 dBm (the two-tone
# transistor run at code 7 is the iip3 bench).
iip3: model-tt
	@awk '/^model_iip3_c[0-7]_dbm = / { v = $$3; print $$1, v, (v >= -12 ? "meets -12 dBm" : "misses -12 dBm") }' \
	  $(MODEL_TT)/command.log

# NF at code 7 of the schematic at every corner (build/nf_schematic): the datasheet guarantees the
# larger of it and the extracted NF.
nf-schematic: build
	@mkdir -p build/nf_schematic
	@set -e; for c in $(NFC_CORNERS); do \
	  signoff sim signoff/gayal_front.toml noise --corner $$c --samples 0 --schematic --out build/nf_schematic/$$c \
	    > build/nf_schematic/$$c.log 2>&1 || { tail -20 build/nf_schematic/$$c.log; exit 1; }; done

# The largest RF input inside every device's safe area (build/absmax/absmax.txt): the strong-input
# bench over burst levels at the code and corner of the last whole signoff run that come nearest to
# the card's limits.
absmax: build
	$(PY) benches/absmax.py build/signoff/gayal_front/spec build/absmax

# The datasheet's tables and plots (doc/datasheet/, generated, committed) from the last whole
# `signoff run signoff/gayal_front.toml` (make signoff), whose folders it reads, with make nf-schematic
# and make absmax.
datasheet:
	$(PY) -m model.datasheet build/signoff/gayal_front/spec "the whole signoff run of $$(date -r build/signoff/gayal_front/report.json +%Y-%m-%d)"

clean:
	rm -rf build spec
