# Albanc: grounded negative-capacitance canceller for image-sensor column lines (IHP SG13G2).
# Tools: ngspice, the IHP kit under $PDK_ROOT, python3 with numpy and scipy, openvaf, iverilog, the
# kit's stock OpenROAD flow under $FLOW_HOME, and `signoff`.

SIGNOFF ?= signoff
CONFIG  := signoff/albanc.toml
BENCHES := cancel codes bw peak thd noise startup settle loops sat dcgain
BLOCKS  := blk_bias blk_follower blk_bank blk_vcii blk_vr
# Every configuration in signoff/, the canceller's last: the locked *.limits.toml and the cell list
# albanc.cells.toml are parts that the configurations include.
CONFIGS := $(filter-out %.limits.toml %.cells.toml $(CONFIG),$(sort $(wildcard signoff/*.toml))) $(CONFIG)
# What in a bench's output says that it did not run (as make typ reads it).
NOT_RUN := runs failed|gave no value|ngspice:|exited with|SIGNOFF ERROR

.PHONY: tables typ blocks test layout pex osdi model stabmap model-records logic flow datasheet

# gm/ID tables of sg13_lv nmos and pmos (build/tables, not committed), read by design/size_*.py.
tables:
	python3 design/tables.py --all

# Every bench of the canceller at tt, one after another, printing its figures (a missed row is
# printed, not fatal; a bench that fails to run fails this target).
typ: | build
	@failed=""; for b in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples 0 | tee build/typ.$$b.log; \
	  if grep -Eq "runs failed|gave no value|ngspice:|exited with|SIGNOFF ERROR" build/typ.$$b.log; then failed="$$failed $$b"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "make typ: benches that did not run:$$failed"; exit 1; fi

# Each block alone on its own bench, at tt (no row: a bench that fails to run, or ends non-zero, fails
# this target).
blocks: | build
	@failed=""; for b in $(BLOCKS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt > build/blocks.$$b.log 2>&1; rc=$$?; cat build/blocks.$$b.log; \
	  if [ $$rc -ne 0 ] || grep -Eq "$(NOT_RUN)" build/blocks.$$b.log; then failed="$$failed $$b"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "make blocks: block benches that did not run:$$failed"; exit 1; fi

# What CI runs: the measurement scripts' known-answer tests (tests/), the list of what is not met or not
# built yet, then the whole sign-off of every configuration in signoff/, the canceller's last, so that
# the last line is its verdict. Fails when the tests or any run end non-zero (SIGNOFF FAIL or ERROR),
# after running them all.
test: layout osdi
	@echo "---- tests/: known answers of the measurement scripts ----"; \
	python3 -m unittest discover -s tests -v || exit 1; \
	echo "---- signoff/pending: rows not met and parts not built yet ----"; cat signoff/pending || exit 1; \
	failed=""; for c in $(CONFIGS); do \
	  echo "---- $(SIGNOFF) run $$c ----"; \
	  $(SIGNOFF) run $$c || failed="$$failed $$c"; \
	done; \
	[ -z "$$failed" ]

# The drawn core: layout/core.py makes every device with the kit's PCells ($PYTHON_EXE, the kit's KLayout)
# and places and wires them with gdstk into build/layout/albanc_core.gds (never committed), with
# the schematic view that LVS compares (the core's files less their wire-load estimates) and the
# picture docs/layout.png.
layout:
	python3 layout/core.py --out build/layout --png docs/layout.png

# DRC, LVS, extraction and the core's row (bench core_bw at every corner) on the drawn core,
# through signoff/core.toml; reports in build/signoff/core.
pex: layout
	$(SIGNOFF) run signoff/core.toml --only drc,lvs,pex,spec

build:
	mkdir -p build

# The VCII model (model/vcii.va) compiled for ngspice: build/osdi/vcii.osdi (never committed). The model
# bench loads it itself; signoff never compiles, so this comes before any signoff run.
osdi:
	mkdir -p build/osdi
	openvaf --target_cpu generic model/vcii.va -o build/osdi/vcii.osdi

# The model bench at tt: both VCIIs characterised in the extracted core, the model against the
# transistors at the eight codes (row model_agreement). Needs the drawn core (make layout).
model: osdi
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# The stability map on the model (design review R11): codes 0-7 x sources 1 kOhm-1 MOhm x lines of
# 3.5, 4 and 5 pF at tt, fast_cold and slow_cold, a few points rerun on the transistors:
# runs/stabmap.md and runs/stabmap.csv.
stabmap: osdi | build
	python3 bench/stabmap.py --jobs $(JOBS)

# Records on the model too long for CI: THD against amplitude to clipping, the largest linear step at
# each code: runs/model-records.md, runs/model-thd.csv, runs/model-step.csv.
model-records: osdi | build
	python3 bench/model_records.py --jobs $(JOBS)

# The code logic's Icarus bench alone (bench/logic/tb_albanc_ctrl.sv): the 16 inputs against the
# reference and the code law, and the reset test; fails when a check fails, an output is unknown
# under reset, or the bench does not run. The ngspice half runs in signoff (bench logic).
LOGIC_DIR ?= build/logic
LOGIC_SV  := rtl/albanc_ctrl.sv bench/logic/r1bank_model.sv bench/logic/tb_albanc_ctrl.sv
logic:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb.vvp $(LOGIC_SV)
	@vvp -n $(LOGIC_DIR)/tb.vvp +table=$(LOGIC_DIR)/truth.txt > $(LOGIC_DIR)/tb.log; rc=$$?; cat $(LOGIC_DIR)/tb.log; \
	  [ $$rc -eq 0 ] && grep -qx 'failures = 0' $(LOGIC_DIR)/tb.log && grep -qx 'reset_unknown = 0' $(LOGIC_DIR)/tb.log \
	  || { echo "make logic: the logic bench failed (see $(LOGIC_DIR)/tb.log)"; exit 1; }

# The code logic through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc), 2 cores,
# about a minute: build/flow/work/{logs,reports,results}/ihp-sg13g2/albanc_ctrl/base (6_final.gds,
# never committed), then its slacks and violations as bench flow prints them.
flow:
	python3 bench/flow.py

# The datasheet (docs/datasheet.md, docs/ds_*.png, generated) from the last whole sign-off run (make
# test), the records in runs/ (make stabmap, make model-records, make modes) and its own signoff sim
# runs (two at a time, build/datasheet/). No prerequisites: a rebuilt core GDS is a new input, and
# the script refuses a report whose inputs changed since make test.
datasheet:
	python3 docs/datasheet.py

# Records too long for CI (architecture, benches), written by bench/records.py, failures too; the
# target fails only when a run did not run. JOBS simulations at once (default 2).
JOBS ?= 2
.PHONY: corners modes

# PVT (MOS x rppd x MIM x -20/85 C x 1.08/1.32 V: 80 points) with thd and noise at the worst points,
# and 30 fixed-seed mismatch samples at slow_cold and slow_hot: runs/corners.md.
corners: | build
	python3 bench/records.py corners --jobs $(JOBS)

# The design review's mode runs (code change, IBIAS = 0, short line, large steps, kick): runs/modes.md.
modes: | build
	python3 bench/records.py modes --jobs $(JOBS)
