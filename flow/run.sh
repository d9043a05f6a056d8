#!/usr/bin/env bash
# The calibration FSM (rtl/kamsa_cal.sv) through the stock OpenROAD-flow-scripts ($FLOW_HOME, platform
# ihp-sg13g2) to a routed block, then timed and checked; the sign-off's command bench `flow`.
#
#   flow/run.sh          from the project's root; works in $SIGNOFF_DIR, else build/flow/
#   flow/run.sh --again  steps 3 to 5 only, on the routed block that the last run left (while designing)
#
# 1. yosys (read_slang) counts the RTL's flip-flop bits (rtl_flops.log);
# 2. ORFS: synthesis, floorplan, placement, clock tree, routing, fill and the final report with
#    extraction (flow/config.mk, flow/kamsa_cal.sdc), in orfs/ (orfs.log);
# 3. OpenSTA times the routed netlist with its extracted parasitics at the slow and at the fast Liberty
#    corner, each alone, with the SDC's 5 % derate (flow/sta.tcl; sta_slow.log, sta_fast.log);
# 4. OpenROAD checks the final database: antennas and placement (flow/checks.tcl; checks.log);
# 5. kamsa/flow.py reads these reports and the router's DRC report and prints flow.setup_slack_ns,
#    flow.hold_slack_ns and flow.violations.
# A missing tool, a failed step or a report that can't be read stops the run with a non-zero exit.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
WORK="${SIGNOFF_DIR:-$ROOT/build/flow}"
WORK="$(mkdir -p "$WORK" && cd "$WORK" && pwd)"
started=$(date +%s)

for tool in make yosys openroad sta klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
    || { echo "flow: FLOW_HOME must name OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "flow: no ihp-sg13g2 platform in $FLOW_HOME" >&2; exit 1; }
PYTHON="$ROOT/.venv/bin/python"
[ -x "$PYTHON" ] || { echo "flow: no $PYTHON (make venv)" >&2; exit 1; }
# yosys-abc can hang with a long TMPDIR
export TMPDIR=/tmp

step() {  # step NAME LOG COMMAND...: runs a step into its log; on failure, its tail and exit 1
    local name="$1" log="$2"
    shift 2
    if ! "$@" >"$log" 2>&1; then
        tail -n 40 "$log" >&2
        echo "flow: $name failed (log: $log)" >&2
        exit 1
    fi
}

if [ "${1:-}" != "--again" ]; then
    step "the RTL's flip-flop count" "$WORK/rtl_flops.log" \
        yosys -p "read_slang $ROOT/rtl/kamsa_cal.sv --top kamsa_cal; hierarchy -top kamsa_cal; proc; flatten; techmap; stat"
    rm -rf "$WORK/orfs"
    mkdir -p "$WORK/orfs"
    step "ORFS" "$WORK/orfs.log" \
        make -C "$WORK/orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" KAMSA_ROOT="$ROOT" \
            WORK_HOME="$WORK/orfs" NUM_CORES=2 finish
fi
RESULTS="$WORK/orfs/results/ihp-sg13g2/kamsa_cal/base"
PLATFORM_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for file in 1_2_yosys.v 6_final.v 6_final.spef 6_final.odb 6_final.gds; do
    [ -s "$RESULTS/$file" ] || { echo "flow: ORFS left no $RESULTS/$file" >&2; exit 1; }
done

for corner in slow fast; do
    case "$corner" in
        slow) lib="$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    step "timing at $corner" "$WORK/sta_$corner.log" \
        env KAMSA_CORNER="$corner" KAMSA_LIB="$lib" KAMSA_NETLIST="$RESULTS/6_final.v" \
            KAMSA_SPEF="$RESULTS/6_final.spef" KAMSA_SDC="$ROOT/flow/kamsa_cal.sdc" \
            sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl"
done
step "the final checks" "$WORK/checks.log" \
    env KAMSA_ODB="$RESULTS/6_final.odb" openroad -no_init -no_splash -threads 2 -exit "$ROOT/flow/checks.tcl"

"$PYTHON" -m kamsa.flow "$WORK"
echo "flow: the run took $(( $(date +%s) - started )) s"
