# ----------------------------------------------------------------------
# Makefile  build, main bench and tests of the sense channel
# ----------------------------------------------------------------------

CONFIG  := signoff/isense.toml
CONFIGS := signoff/core.toml signoff/isense.toml signoff/crossed.toml
PYTHON  ?= python3
CORNER  ?= tt

.PHONY: all build main test pytest signoff pending clean layout layout-plot

all: main

include rtl/logic.mk

# ======================================================================
# Build
# ======================================================================

build: logic layout build/channel.save

# hv terminals that the benches save for their stress figures
# Once the core has its layout key, its extraction is simulated flat, with its
# nets named as in the schematic and '/' turned into '_', so they are saved so.
CORE_FLAT := $(shell sed -n '/^name *= *"core"/,/^\[/p' $(CONFIG) | grep -q '^layout' && echo --flat core)

build/channel.save: benches/stress.py benches/harness.inc $(wildcard cells/*.spice) $(CONFIG)
	@mkdir -p $(@D)
	$(PYTHON) benches/stress.py --save benches/harness.inc cells/*.spice --under xdut $(CORE_FLAT) > $@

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

# The kit's PCell library writes its modules to TMPDIR under fixed names, so
# every build takes a folder of its own there.
build/gds/core.gds: layout/core.py
	@mkdir -p $(@D) build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py -rd output=$@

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

# ======================================================================
# Datasheet tables and plots
# ======================================================================
# RUN is the build/signoff folder of a `make test` run, and RUN_NAME the
# name that the datasheet gives that run.

.PHONY: datasheet

datasheet:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || { echo "datasheet: set RUN and RUN_NAME" >&2; exit 1; }
	$(PYTHON) doc/results.py $(RUN) "$(RUN_NAME)" doc/datasheet.rst
	$(PYTHON) doc/plots.py $(RUN)/isense/spec "$(RUN_NAME)" doc

# ======================================================================
# Model records, too long for CI
# ======================================================================
# Each fit is one run of the model bench at a corner. A failed fit is kept
# as a record and marked failed in the documents.

.PHONY: model-records model-linearity model-spectrum model-calibration

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_FITS    := $(MODEL_CORNERS:%=build/model/%.json)
MODEL_INPUTS  := build/gds/core.gds build/sequencer.vvp model/bench.py model/channel.py \
                 model/measure.py $(wildcard model/decks/*) $(wildcard cells/*.spice) $(CONFIG)

model-records: model-linearity model-spectrum model-calibration

build/model/%.json: $(MODEL_INPUTS)
	$(PYTHON) -m model.records fit $* $@

model-linearity: $(MODEL_FITS)
	$(PYTHON) -m model.records linearity doc/model_linearity.rst doc/model_linearity.png $(MODEL_FITS)

model-spectrum: $(MODEL_FITS)
	$(PYTHON) -m model.records spectrum doc/model_spectrum.rst doc/model_spectrum.png $(MODEL_FITS)

model-calibration: $(MODEL_FITS)
	$(PYTHON) -m model.records calibration doc/model_calibration.rst $(MODEL_FITS)

clean: logic-clean
	rm -rf build
