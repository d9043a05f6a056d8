# The calibration FSM through the stock OpenROAD-flow-scripts on ihp-sg13g2; included by the top Makefile.
#
#   make flow       flow/run.sh: routed, timed at the slow and fast Liberty corners with a 5 % derate and
#                   checked, in build/flow/ (the sign-off's command bench `flow`); prints setup_slack_ns,
#                   hold_slack_ns and violations
#   make flow-png   the routed block's picture, docs/flow_kamsa_cal.png, from build/flow's GDS (run make
#                   flow first)

FLOW_GDS := $(BUILD)/flow/orfs/results/ihp-sg13g2/kamsa_cal/base/6_final.gds

.PHONY: flow flow-png
flow: venv
	cd $(ROOT) && flow/run.sh

flow-png: venv
	@test -s $(FLOW_GDS) || { echo "make flow-png: no $(FLOW_GDS) (run make flow first)" >&2; exit 2; }
	cd $(ROOT) && $(PY) -m layout.png $(FLOW_GDS) docs/flow_kamsa_cal.png "routed by flow/run.sh: ORFS, ihp-sg13g2"
