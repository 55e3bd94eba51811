# Albanc: grounded negative-capacitance canceller for image-sensor column lines (IHP SG13G2).
# Tools: ngspice, the IHP kit under $PDK_ROOT, python3 with numpy and scipy, and `signoff`.

SIGNOFF ?= signoff
CONFIG  := signoff/albanc.toml
BENCHES := cancel codes bw peak thd noise startup settle loops
BLOCKS  := blk_bias blk_follower blk_bank blk_vcii blk_vr

.PHONY: tables typ blocks plots test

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

# Each block alone on its own bench, at tt.
blocks:
	@for b in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || true; done

# What CI runs: the whole sign-off, then the list of what is not met or not built yet.
test:
	@$(SIGNOFF) run $(CONFIG); rc=$$?; \
	echo "---- signoff/pending: rows not met and parts not built yet ----"; cat signoff/pending; \
	exit $$rc

build:
	mkdir -p build
