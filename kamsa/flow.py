"""Figures of the calibration FSM's routed block, from the reports that flow/run.sh leaves in its folder.

    sta_slow.log, sta_fast.log   OpenSTA at one Liberty corner each (flow/sta.tcl): the time unit, the worst
                                 setup ("worst slack max") and hold ("worst slack min") slack with the 5 %
                                 derate, the pins that violate a slew, capacitance or fanout limit
                                 (report_check_types -violators), and check_setup's warnings (unclocked or
                                 unconstrained pins, missing delays, loops)
    checks.log                   OpenROAD on the final database (flow/checks.tcl): antenna violations
                                 (nets) and the placement's legality
    orfs/reports/.../5_route_drc.rpt   the detailed router's remaining DRC violations
    rtl_flops.log, orfs/results/.../1_2_yosys.v and 6_final.v   the flip-flops of the RTL (yosys) and of the
                                 synthesised and the final netlist

and prints

    setup_slack_ns   the worse of the two corners' worst setup slack, ns
    hold_slack_ns    the worse of the two corners' worst hold slack, ns
    violations       routing DRC violations + antenna violations (nets) + an illegal placement (1) + slew,
                     capacitance and fanout violations at each corner + check_setup's warnings at each corner
                     + flip-flops missing from either netlist + latches in either netlist

with a line that gives each part. A missing report, a report cut short (no "kamsa end"), a time unit other
than 1 ns, a slack or count that is missing, printed twice or not a number is an error (exit 1), never a
pass.

    python -m kamsa.flow [DIR]       DIR: flow/run.sh's folder ($SIGNOFF_DIR, else build/flow)
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
RESULTS = Path("orfs") / "results" / "ihp-sg13g2" / "kamsa_cal" / "base"
REPORTS = Path("orfs") / "reports" / "ihp-sg13g2" / "kamsa_cal" / "base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
FLOP_CELLS = r"sg13g2_(?:dfrbp|dfrbpq|sdfbbp|sdfrbp|sdfrbpq)_\d+"
LATCH_CELLS = r"sg13g2_(?:dlhq|dlhr|dlhrq|dllr|dllrq)_\d+"


class FlowError(ValueError):
    """A report is missing, cut short or garbled."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def one(pattern, text, what):
    """The single match of pattern's group in text; none, two or more raise FlowError."""
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines found where one is expected")
    return found[0]


def complete(text, what):
    if not re.search(r"^kamsa end$", text, re.M):
        raise FlowError(f"{what}: cut short (no 'kamsa end')")


def timing(text, corner):
    """{'setup': ns, 'hold': ns, 'violations': count} of one corner's OpenSTA log."""
    what = f"timing at {corner}"
    complete(text, what)
    if one(r"^kamsa corner (\S+)$", text, what) != corner:
        raise FlowError(f"{what}: the log is of another corner")
    if one(r"^\s*time (\S+)$", text, f"{what}, time unit") != "1ns":
        raise FlowError(f"{what}: the time unit is not 1ns")
    setup = float(one(rf"^worst slack max {NUMBER}$", text, f"{what}, setup slack"))
    hold = float(one(rf"^worst slack min {NUMBER}$", text, f"{what}, hold slack"))
    section = re.search(r"^kamsa check_types$(.*?)^kamsa check_setup$", text, re.M | re.S)
    if section is None:
        raise FlowError(f"{what}: no check_types section")
    count = 0
    for line in section.group(1).splitlines():
        if not line.strip() or re.fullmatch(r"max (slew|capacitance|fanout)|Pin\s+Limit.*|-+", line.strip()):
            continue
        row = re.fullmatch(r"\S+\s+-?[\d.]+\s+-?[\d.]+\s+-?[\d.]+ \((VIOLATED|MET)\)", line.strip())
        if row is None:
            raise FlowError(f"{what}: report_check_types printed an unread line: {line}")
        count += row.group(1) == "VIOLATED"
    section = re.search(r"^kamsa check_setup$(.*?)^kamsa paths$", text, re.M | re.S)
    if section is None:
        raise FlowError(f"{what}: no check_setup section")
    for line in section.group(1).splitlines():
        if not line.strip() or line.startswith((" ", "\t")):
            continue                     # blank, or a pin that a warning lists
        warning = re.match(r"^Warning: There (?:is|are) (\d+) ", line)
        if warning is None:
            raise FlowError(f"{what}: check_setup printed an unread line: {line}")
        count += int(warning.group(1))
    return {"setup": setup, "hold": hold, "violations": count}


def checks(text):
    """(antenna violations, an illegal placement: 0 or 1) from checks.log."""
    complete(text, "final checks")
    nets = int(one(r"Found (\d+) net violations", text, "final checks, antennas"))
    placement = one(r"^kamsa placement (legal|failed)", text, "final checks, placement")
    return nets, int(placement == "failed")


def route_drc(text):
    """Violations in the detailed router's DRC report: one 'violation type:' line each; a report that has
    text but no such line is garbled."""
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("the router's DRC report has text but no 'violation type:' line")
    return count


def rtl_flops(text):
    """Flip-flop bits in yosys's statistics of the RTL (one-bit cells after techmap)."""
    stats = text.split("Printing statistics", 1)
    if len(stats) != 2:
        raise FlowError("the RTL's statistics are missing")
    bits = sum(int(count) for count, _ in re.findall(r"^\s*(\d+)\s+\$_(\w*DFF\w*)_?\s*$", stats[1], re.M))
    if bits == 0:
        raise FlowError("the RTL's statistics show no flip-flop")
    return bits


def netlist_cells(text):
    """(flip-flops, latches) instantiated in a Verilog netlist of the kit's cells."""
    if not re.search(r"^\s*module\s+kamsa_cal\b", text, re.M):
        raise FlowError("the netlist has no module kamsa_cal")
    flops = len(re.findall(rf"^\s*{FLOP_CELLS}\s", text, re.M))
    latches = len(re.findall(rf"^\s*{LATCH_CELLS}\s", text, re.M))
    return flops, latches


def figures(folder):
    folder = Path(folder)
    corners = {corner: timing(read(folder / f"sta_{corner}.log"), corner) for corner in CORNERS}
    antennas, placement = checks(read(folder / "checks.log"))
    drc = route_drc(read(folder / REPORTS / "5_route_drc.rpt"))
    expected = rtl_flops(read(folder / "rtl_flops.log"))
    netlists = {name: netlist_cells(read(folder / RESULTS / name)) for name in ("1_2_yosys.v", "6_final.v")}
    missing = sum(max(expected - flops, 0) for flops, _ in netlists.values())
    latches = sum(found for _, found in netlists.values())
    parts = {"routing DRC": drc, "antenna nets": antennas, "illegal placement": placement}
    parts.update({f"slew, cap, fanout, check_setup at {corner}": corners[corner]["violations"] for corner in CORNERS})
    parts.update({"flip-flops missing": missing, "latches": latches})
    return {
        "setup_slack_ns": min(corners[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(corners[corner]["hold"] for corner in CORNERS),
        "violations": sum(parts.values()),
        "parts": parts,
        "corners": corners,
        "flops": expected,
        "netlists": netlists,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the routed calibration FSM")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, values in found["corners"].items():
        print(f"corner {corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns")
    print(f"flip-flops: RTL {found['flops']}, " + ", ".join(f"{name} {flops}" for name, (flops, _) in found["netlists"].items()))
    print("violations: " + ", ".join(f"{name} {count}" for name, count in found["parts"].items()))
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
