# ============================================================================
# Makefile -- Seacross build, benches and sign-off
# ============================================================================
SHELL    := /bin/bash
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt
PYTHON   ?= python3
KLAYOUT  ?= klayout
LAYOUTS  := build/gds/csarray.gds build/gds/comparator.gds
NETLIST  := build/logic/seacross_logic.v

export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all check unit signoff pending layout logic triangle sim fullscale catchup hold crossings mismatch clean

all: check

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

check: unit layout logic signoff pending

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
# Layout, one script a drawn block
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

build/gds/csarray.gds: layout/csarray.py
	mkdir -p $(@D)
	$(KLAYOUT) -zz -r $<

build/gds/comparator.gds: layout/comparator.py
	mkdir -p $(@D)
	COMPARATOR_GDS=$@ $(KLAYOUT) -zz -r $<

# The pictures are committed; remake them after a layout change.
doc/plots/csarray_layout.png: doc/plots/csarray_layout.py build/gds/csarray.gds
	$(KLAYOUT) -zz -r $<

doc/plots/comparator_layout.png: doc/plots/comparator_layout_plot.py build/gds/comparator.gds
	COMPARATOR_GDS=build/gds/comparator.gds COMPARATOR_PNG=$@ $(KLAYOUT) -zz -r $<

# ----------------------------------------------------------------------------
# Counter and timer, routed by the stock OpenROAD flow
# ----------------------------------------------------------------------------
# The routed netlist, clock tree included, is what the idle and reset
# benches simulate.

logic: $(NETLIST)

$(NETLIST): $(wildcard rtl/*.sv) $(wildcard flow/*) benches/flow.py
	mkdir -p $(@D)
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/build/logic/flow $(PYTHON) benches/flow.py | tee build/logic/flow.txt
	cp build/logic/flow/results/ihp-sg13g2/seacross_logic/base/6_final.v $@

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

mismatch:
	mkdir -p doc/records
	set -o pipefail; signoff sim records/records.toml triangle --corner tt --samples 30 -j 8 \
	    | tee doc/records/mismatch_triangle.txt
	set -o pipefail; $(PYTHON) benches/samples.py build/signoff/seacross-records.sim.triangle/spec/triangle 30 \
	    | tee -a doc/records/mismatch_triangle.txt

CROSSINGS       := ss_cold_high ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := csarray comparator decoder startup tailcurrent leakage nodecurrent cmservo

crossings:
	mkdir -p doc/records
	set -o pipefail; for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim records/records.toml $$bench --corner $$corner \
	            || echo "crossings: $$bench at $$corner exited with $$?"; \
	    done; \
	done | tee doc/records/crossings.txt

clean:
	rm -rf build
