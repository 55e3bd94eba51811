# Albanc: grounded negative-capacitance canceller for image-sensor column lines (IHP SG13G2).
# Tools: ngspice, the IHP kit under $PDK_ROOT, python3 with numpy and scipy, and `signoff`.

SIGNOFF ?= signoff
CONFIG  := signoff/albanc.toml
BENCHES := cancel codes bw peak thd noise startup settle loops sat
BLOCKS  := blk_bias blk_follower blk_bank blk_vcii blk_vr
# Every configuration in signoff/ (the locked *.limits.toml are included by them), the canceller's last.
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(sort $(wildcard signoff/*.toml))) $(CONFIG)
# What in a bench's output says that it did not run (as make typ reads it).
NOT_RUN := runs failed|gave no value|ngspice:|exited with|SIGNOFF ERROR

.PHONY: tables typ blocks plots test layout pex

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

# The datasheet's plots (docs/*.png, generated) from the runs of make typ.
plots:
	python3 docs/plots.py

# Each block alone on its own bench, at tt (no row: a bench that fails to run, or ends non-zero, fails
# this target).
blocks: | build
	@failed=""; for b in $(BLOCKS); do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner tt > build/blocks.$$b.log 2>&1; rc=$$?; cat build/blocks.$$b.log; \
	  if [ $$rc -ne 0 ] || grep -Eq "$(NOT_RUN)" build/blocks.$$b.log; then failed="$$failed $$b"; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "make blocks: block benches that did not run:$$failed"; exit 1; fi

# What CI runs: the list of what is not met or not built yet, then the whole sign-off of every
# configuration in signoff/, the canceller's last, so that the last line is its verdict. Fails when any
# run ends non-zero (SIGNOFF FAIL or ERROR), after running them all.
test: layout
	@echo "---- signoff/pending: rows not met and parts not built yet ----"; cat signoff/pending || exit 1; \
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
