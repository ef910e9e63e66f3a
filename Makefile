# ==============================================================================
# Makefile  trimmed 2T reference: benches, sign-off and tests
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/vref.toml
BENCHES := top idd line loop offset startup bias_start leak trim
CORNER  ?= typ

.PHONY: all test unit signoff nominal note clean

# ------------------------------------------------------------------------------
# Whole reference at one corner
# ------------------------------------------------------------------------------
# Every bench at typ, nominal sample, figures printed as the benches give them.
all:
	@set -e; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0; \
	done

# ------------------------------------------------------------------------------
# CI
# ------------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The verdict is the last line; FAIL and ERROR exit non-zero, OPEN lists pending rows.
signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Generated design inputs
# ------------------------------------------------------------------------------
# The nominal code is the production choice at typ, written into benches/nominal.inc.
nominal:
	mkdir -p build
	signoff sim $(CONFIG) trim --corner typ --samples 0 | tee build/trim_typ.txt
	$(PYTHON) -m model.nominal build/trim_typ.txt > benches/nominal.inc

# Design-note sweeps of the bare 2T pair and their plots.
note:
	$(PYTHON) benches/pair_sweep.py build/note

clean:
	rm -rf build
