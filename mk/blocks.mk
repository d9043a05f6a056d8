# Block benches and sweeps outside CI, with their records in docs/blocks.md and docs/crossings.md;
# included by the top Makefile. Each target writes its results under build/ and stops with a non-zero
# exit on any simulation error (kamsa/spice.py checks every ngspice log). At most two ngspice runs at a
# time (JOBS).
#
#   make trimripple [TRIMDAC=file]   trim error under a 60 mVpp 33 MHz ripple, codes 0, 9, 31, vote and read
#   make dac                         trim DAC steps and the 15 -> 16 carry's DNL, 20 seeds at tt, slow, fast
#   make latch-offset                the latch's own offset sigma, 20 seeds at tt, slow, fast
#   make crossings                   each block's shortest bench at the crossing corners

JOBS ?= 2
TRIMDAC ?=
DAC_SEEDS ?= 1-20
LATCH_SEEDS ?= 1-20
BLOCK_CORNERS ?= tt slow fast

.PHONY: trimripple dac latch-offset crossings

# TRIMDAC names another kamsa_trimdac netlist (for a before/after record); its results go to
# build/trimripple-TRIMDAC's file name/.
trimripple: venv
	$(PY) -m kamsa.trimripple --corner tt --jobs $(JOBS) \
	  $(if $(TRIMDAC),--trimdac $(TRIMDAC) --out $(BUILD)/trimripple-$(basename $(notdir $(TRIMDAC))),--out $(BUILD)/trimripple)

dac: venv
	mkdir -p $(BUILD)/dac
	set -o pipefail; for corner in $(BLOCK_CORNERS); do \
	  $(PY) -m kamsa.dacstep --corner $$corner --seeds $(DAC_SEEDS) --jobs $(JOBS) --out $(BUILD)/dac/$$corner \
	    | tee $(BUILD)/dac/$$corner.txt || exit 1; \
	done

latch-offset: venv
	mkdir -p $(BUILD)/latch_offset
	set -o pipefail; for corner in $(BLOCK_CORNERS); do \
	  $(PY) -m kamsa.latch_offset --corner $$corner --seeds $(LATCH_SEEDS) --jobs $(JOBS) \
	    --out $(BUILD)/latch_offset/$$corner | tee $(BUILD)/latch_offset/$$corner.txt || exit 1; \
	done

crossings: venv
	$(PY) -m kamsa.crossings --jobs $(JOBS) --out $(BUILD)/crossings
