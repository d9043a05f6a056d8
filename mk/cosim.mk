# The calibration FSM as a Verilator library for ngspice's d_cosim; included by the top Makefile.
#
#   make cosim      builds $(BUILD)/cosim/kamsa_cal_cosim.so, only when a source or this file changed
#
# ngspice's vlnggen script runs Verilator and g++ in the current folder and names the library after
# the first source that ends in ".v": the wrapper rtl/kamsa_cal_cosim.v goes first. The build starts
# from an empty folder in a clean environment (PATH only; HOME an empty folder of the build; no
# compiler flags or object cache from the caller): a second build in another folder with an empty
# HOME gave the same bytes (tests/test_cosim.py). Unknowns are assigned and initialised to 0, as
# Verilator is two-state. Verilator's own compiler flags stay (-Os, -fpic); no flag tunes the code to
# the host's processor. Two build jobs at most. The log is build/cosim/vlnggen.log.

COSIM_DIR := $(BUILD)/cosim
COSIM_SO := $(COSIM_DIR)/kamsa_cal_cosim.so
COSIM_SRC := $(ROOT)/rtl/kamsa_cal_cosim.v $(ROOT)/rtl/kamsa_cal.sv
COSIM_VFLAGS := --top-module kamsa_cal_cosim --x-assign 0 --x-initial 0 --build-jobs 2

.PHONY: cosim
cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_SRC) $(ROOT)/mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/home
	cd $(COSIM_DIR) && env -i PATH="$$PATH" HOME=$(COSIM_DIR)/home LC_ALL=C \
	    ngspice -b -- vlnggen $(COSIM_VFLAGS) $(COSIM_SRC) >vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log; exit 1; }
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "make cosim: vlnggen made no $@" >&2; exit 1; }
	rm -rf $(COSIM_DIR)/home
	@echo "make cosim: built $@"
