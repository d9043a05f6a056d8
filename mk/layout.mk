# The drawn core (layout/); included by the top Makefile.
#
#   make layout     draws kamsa_preamp, kamsa_bias and kamsa_latch into build/layout/ (GDS is never committed)

.PHONY: layout
layout: venv
	@echo "make layout: not built yet (see signoff/pending)" >&2; exit 2
