# The calibration FSM (rtl/kamsa_cal.sv) through the stock OpenROAD-flow-scripts on ihp-sg13g2, as
# flow/run.sh calls it: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk KAMSA_ROOT=<project>
# WORK_HOME=<build folder>. Only the settings that this block needs differ from the platform's.
export DESIGN_NAME     = kamsa_cal
export DESIGN_NICKNAME = kamsa_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KAMSA_ROOT)/rtl/kamsa_cal.sv
export SDC_FILE      = $(KAMSA_ROOT)/flow/kamsa_cal.sdc
# SystemVerilog through the slang front end built into yosys (read_slang)
export SYNTH_HDL_FRONTEND = slang
# The RTL's own state encoding: the netlist then holds the RTL's flip-flops one for one (29; yosys's FSM
# recoding makes the state one-hot, 33), and flow/run.sh checks that count.
export SYNTH_ARGS = -nofsm

# The stock flow repairs one corner unless it is given both: slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C), the platform's own Liberty files. Hold is repaired to 0.1 ns above zero at both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# About 150 cells: a fixed die that leaves the platform's TopMetal power ring 20 um inside it around
# a 100 um core (the ring wants a core of 100 um or more).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only: the platform's decap cells break Metal1 spacing (M1.b) beside some cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 2
