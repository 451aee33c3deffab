# ============================================================================
# Makefile -- Seacross build, benches and sign-off
# ============================================================================
SHELL    := /bin/bash
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
PYTHON   ?= python3
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all check unit signoff pending layout triangle sim fullscale catchup hold clean

all: check

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout, one script a drawn block, each writing build/gds/BLOCK.gds
# ----------------------------------------------------------------------------

layout:
	$(KLAYOUT) -r layout/csarray.py

# ----------------------------------------------------------------------------
# Single benches while designing
# ----------------------------------------------------------------------------

triangle:
	signoff sim signoff/seacross.toml triangle --corner $(CORNER)

sim:
	signoff sim signoff/seacross.toml $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

fullscale:
	mkdir -p doc/records
	set -o pipefail; signoff sim records/records.toml fullscale --corner tt | tee doc/records/fullscale.txt

catchup:
	mkdir -p doc/records
	set -o pipefail; signoff sim records/records.toml catchup --corner slow | tee doc/records/catchup.txt

hold:
	mkdir -p doc/records
	set -o pipefail; signoff sim records/records.toml hold --corner fast | tee doc/records/hold.txt

clean:
	rm -rf build
