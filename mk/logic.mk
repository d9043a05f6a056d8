# The calibration FSM's bench around the model of the column, with its reset test; included by the top
# Makefile.
#
#   make logic      compiles benches/logic/tb_kamsa_cal_model.sv with rtl/kamsa_cal.sv in Icarus and runs
#                   it on each parameter set of the model (tests/cases/logic_*.txt), in build/logic/;
#                   prints failures = N and unknowns = N (the sign-off's command bench `logic`)

.PHONY: logic
logic: venv
	$(PY) -m kamsa.logic --out $(BUILD)/logic
