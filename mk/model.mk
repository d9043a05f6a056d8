# The model's Monte Carlo (kamsa/mc.py), outside CI; included by the top Makefile.
#
#   make mc N=10000 [MC_SEED=1] [MC_CORNERS="tt slow fast"] [MC_LATCH_SEEDS=1-10] [JOBS=2]
#
# At each corner: the model's block benches (kamsa/model.py: dac, fold, blk_preamp, strobe_gain, noise,
# latch; the schematics in circuits/) and the latch's block bench over MC_LATCH_SEEDS mismatch seeds for
# its offset sigma, run under build/mc/CORNER/ one thread each, at most JOBS (2) at once; then N samples
# of the model with the seed MC_SEED: raw offset, the FSM's search with each vote's noise, the residual, wrong votes,
# saturated codes, the read error rate at +-3 mV. Writes build/mc/CORNER.json and prints a summary; any
# simulation error stops it with a non-zero exit.

N ?= 10000
MC_SEED ?= 1
MC_CORNERS ?= tt slow fast
MC_LATCH_SEEDS ?= 1-10

.PHONY: mc

mc: venv
	@echo "$(N)" | grep -Eq '^[1-9][0-9]*$$' || { echo "make mc: N=\"$(N)\" is not a count of samples" >&2; exit 2; }
	$(PY) -m kamsa.mc --corners "$(MC_CORNERS)" --n $(N) --seed $(MC_SEED) --jobs $(JOBS) \
	  --latch-seeds $(MC_LATCH_SEEDS) --out $(BUILD)/mc
