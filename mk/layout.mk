# The drawn core (layout/); included by the top Makefile.
#
#   make layout       draws kamsa_preamp, kamsa_latch and kamsa_bias into build/layout/<cell>.gds
#   make layout-png   renders them to docs/layout_preamp.png, docs/layout_latch.png, docs/layout_bias.png
#
# The devices are the kit's PCells, made one at a time by layout/pcells.py under a Python that has the
# klayout module (KLAYOUT_PYTHON: by default $(PYTHON_EXE), else the machine's /opt/eda/bin/python3);
# layout/draw.py places and wires them with gdstk in the venv. The GDS is built, never committed. Any
# error stops make with a non-zero status. About 5 s for the three blocks from an empty build/.

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3))
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_CELLS := kamsa_preamp kamsa_latch kamsa_bias
LAYOUT_GDS := $(patsubst %,$(LAYOUT_DIR)/%.gds,$(LAYOUT_CELLS))
LAYOUT_PNG := $(ROOT)/docs/layout_preamp.png $(ROOT)/docs/layout_latch.png $(ROOT)/docs/layout_bias.png

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

$(LAYOUT_DIR)/kamsa_%.gds: $(ROOT)/layout/%.py $(ROOT)/layout/draw.py $(ROOT)/layout/pcells.py $(VENV)/.done
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make layout: set PYTHON_EXE (a Python with the klayout module)" >&2; exit 2; }
	cd $(ROOT) && PYTHON_EXE="$(KLAYOUT_PYTHON)" $(PY) -m layout.draw --out $(LAYOUT_DIR) kamsa_$*

layout-png: $(LAYOUT_PNG)

$(ROOT)/docs/layout_%.png: $(LAYOUT_DIR)/kamsa_%.gds $(ROOT)/layout/png.py
	cd $(ROOT) && $(PY) -m layout.png $< $@
