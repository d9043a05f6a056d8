# KAMSA read sense amplifier: tables, sizing, simulation, tests.
#
#   make tables L="0.13 0.5 2"       gm/ID tables of sg13_lv nmos and pmos, and the StrongARM delay table
#   make size                        each device's W, L and gm/ID from the blocks' design targets
#   make sim CORNER=slow VDD=1.08 T=-40   the whole path, with the calibration FSM under Verilator
#   make sim SEED=3                  the same on one mismatch sample (the trim then has an offset to cancel)
#   make offset CORNER=slow SEED=2   the offset before and after the trim, on one mismatch sample
#   make ripple-phases               the ripple bench at all 20 phases, slow 1.11 V and fast 1.29 V (JOBS=2)
#   make mc N=10000                  the model's Monte Carlo at tt, slow and fast (mk/model.mk)
#   make test                        the project's own tests (pytest)
#
# make sim and make test install what they need: a venv with numpy, scipy, pytest, gdstk and matplotlib,
# and the Verilator library of the FSM for ngspice's d_cosim, built with ngspice's vlnggen script.

SHELL := /bin/bash
ROOT := $(abspath .)
PYTHON_BASE ?= python3
VENV := $(ROOT)/.venv
PY := $(VENV)/bin/python
BUILD := $(ROOT)/build

CORNER ?= tt
VDD ?=
T ?=
L ?= 0.13 0.5 2
SEED ?=

# The kit's folder comes from the caller: an unset PDK_ROOT is an error, not a guess.
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all venv tables size sim offset ripple-phases test cosim mc datasheet clean

all: test

# --- environment -------------------------------------------------------------------------------
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

include mk/cosim.mk
include mk/layout.mk
include mk/blocks.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk

# --- tables and sizes --------------------------------------------------------------------------
tables: venv
	@echo "$(L)" | grep -Eq '^ *[0-9]*\.?[0-9]+( +[0-9]*\.?[0-9]+)* *$$' \
	    || { echo "make tables: L=\"$(L)\" is not a list of lengths in um, such as L=\"0.13 0.5 2\"" >&2; exit 2; }
	$(PY) -m kamsa.tables --corner $(CORNER) --lengths "$(L)"

size: venv
	$(PY) -m kamsa.size

# --- whole path ------------------------------------------------------------------------------
sim: venv cosim
	$(PY) -m kamsa.sim --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(T),--temp $(T)) $(if $(SEED),--seed $(SEED))

offset: venv cosim
	$(PY) -m kamsa.sim --bench offset --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(T),--temp $(T)) $(if $(SEED),--seed $(SEED))

JOBS ?= 2
ripple-phases: venv cosim
	$(PY) -m kamsa.ripple_phases --jobs $(JOBS)

# --- tests -------------------------------------------------------------------------------------
test: venv cosim layout
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
