# The datasheet (docs/datasheet.md and its curves docs/ds_*.png) and its own sweep; included by the top
# Makefile.
#
#   make datasheet [RESULTS=dir] [MC=dir] [TDEC=dir] [PHASES=dir] [ALLOW_MISSING=1]
#        writes docs/datasheet.md from docs/datasheet.in.md and recorded results (kamsa/datasheet.py): the
#        sign-off's output folder RESULTS (build/signoff), make mc's MC (build/mc), make tdec's TDEC
#        (build/tdec) and make ripple-phases' PHASES (build/ripple_phases). It simulates nothing. A missing
#        input stops it with one line naming it; ALLOW_MISSING=1 writes the datasheet with each such
#        section marked as not filled, and lists them at its top. RIPPLE_RUN picks the ripple run folder
#        of the calibration curve (a glob; default tt*1.11*sample_1).
#   make tdec [TDEC_CELLS=extracted|schematic] [RESULTS=dir]
#        the decision time against input difference and supply at tt (kamsa/tdec.py on benches/tdec.sp):
#        15 short ngspice runs, one thread each, JOBS (at most 2) at once (2 min of CPU in all, extracted);
#        on the extracted core from RESULTS' offset runs (default) or on the schematics.

RESULTS ?= $(BUILD)/signoff
MC ?= $(BUILD)/mc
TDEC ?= $(BUILD)/tdec
PHASES ?= $(BUILD)/ripple_phases
RIPPLE_RUN ?= tt*1.11*sample_1
ALLOW_MISSING ?=
TDEC_CELLS ?= extracted

.PHONY: datasheet tdec

datasheet: venv
	$(PY) -m kamsa.datasheet --results $(RESULTS) --mc $(MC) --tdec $(TDEC) --phases $(PHASES) \
	  --ripple-run '$(RIPPLE_RUN)' $(if $(ALLOW_MISSING),--allow-missing)

tdec: venv
	$(PY) -m kamsa.tdec --cells $(TDEC_CELLS) --results $(RESULTS) --out $(TDEC) --jobs $(JOBS)
