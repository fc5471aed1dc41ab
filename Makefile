# ----------------------------------------------------------------------
# Makefile  build, main bench and tests of the sense channel
# ----------------------------------------------------------------------

CONFIG  := signoff/isense.toml
CONFIGS := signoff/core.toml signoff/isense.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all build main test pytest signoff pending clean layout layout-plot

all: main

include rtl/logic.mk

# ======================================================================
# Build
# ======================================================================

build: logic layout build/channel.save

# extracted core, whose flat net names the benches save
build/extracted/core.spice: build/gds/core.gds signoff/core.toml $(wildcard cells/*.spice)
	signoff extract signoff/core.toml core

# hv terminals that the channel bench saves for its stress figure
# The extracted core comes last, so its definition replaces the schematic's.
build/channel.save: benches/stress.py benches/harness.inc $(wildcard cells/*.spice) build/extracted/core.spice
	@mkdir -p $(@D)
	$(PYTHON) benches/stress.py --save benches/harness.inc cells/*.spice build/extracted/core.spice --under xdut > $@

# ======================================================================
# Main job: channel bench at one corner, with its held-output plot
# ======================================================================

main: build
	signoff sim $(CONFIG) channel --corner $(CORNER)
	$(PYTHON) benches/plot_channel.py build/signoff/isense.sim.channel $(CORNER) build/held_output.png

# ======================================================================
# Layout of the core
# ======================================================================

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py -rd output=$@

layout-plot: doc/core_layout.png

doc/core_layout.png: layout/plot_core.py build/gds/core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot_core.py -rd gds=build/gds/core.gds -rd png=$@

# ======================================================================
# Tests
# ======================================================================

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean: logic-clean
	rm -rf build
