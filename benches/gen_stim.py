"""Types out the bitline stimulus of the path, ripple and shift benches (benches/*_stim.spice; generated).

    python benches/gen_stim.py        rewrites benches/path_stim.spice, ripple_stim.spice, shift_stim.spice

STROBE's source rises at T0 + k x 50 ns (k = 0, 1, ...). The read at edge k sees the input set 2 ns after
edge k - 1; the sign of each read comes from a fixed-seed pseudo-random sequence in which no more than
four reads in a row have the same sign (RUN): a read of the same sign as the one before must hold DOUT,
one of the other sign must toggle it (kamsa/reads.py), and the sequence is the same on every run
(random.Random(SEED).random(), whose sequence Python keeps from version to version). Reads are +-3 mV but
for the large ones of a recovery section: at a common mode c the two lines sit at c -+ half the
difference, moved up or down so that both stay within 0 to 0.35 V: at 0 V a 3 mV read puts them at 0 and
3 mV, at 0.35 V at 0.347 and 0.35 V, and a 350 mV read at 0 and 0.35 V whatever c. Each change of common
mode happens 2 ns after the edge before the first read at the new level, with 0.1 ns source edges; the
bench's kit resistor and bitline capacitance (10 kOhm onto 100 fF) shape the edges that the column sees.
Reset is released at edge 18 (0.9 us), and calibration ends by edge 113 at the latest (95 strobes), so
every schedule holds 0.35 V until after that: the first read after done is at 0.35 V.

A recovery section (RECOVERY) is 36 edges: at each of 0.35, 0 and 0.175 V in turn, four groups of three
reads: a large read (+350, -350, +50, then -50 mV), then a +-3 mV read of the other sign, then one of
the sequence's sign. So every +-3 mV read that follows a large read is one that the large read's memory
(the preamplifier's swing, the inputs' settling) pulls the wrong way, at each common mode. The sequence
still draws a sign at every edge, so the signs of the other reads are those of a schedule without it.
The schedules, as (first edge, common mode), and their recovery sections:

    path    0.35 V, then 0 V (a step of -0.35 V), 0.35 V (+0.35 V), 0.175 V, 0 V (-0.175 V); then a
            recovery section from edge 160; 196 edges
    ripple  0.35 V, a recovery section at edges 114 to 149 (inside the 112 reads that follow the latest
            done, so that the bench's exactly 112 reads after done are 100 of +-3 mV and the section's
            12 large ones), then 0, 0.35, 0.175, 0, 0.35, 0.175, 0 and 0.175 V; 228 edges
    shift   as path before its recovery section, starting 10 edges later: the supply moves between
            edges 114 and 124; 170 edges
"""

import random
from pathlib import Path

HERE = Path(__file__).resolve().parent
T0, PERIOD, SWITCH, EDGE = 10e-9, 50e-9, 2e-9, 0.1e-9
STEP = 3e-3
SEED = 20261225         # the sign sequence's seed
RUN = 4                 # at most this many reads in a row of one sign
LEVELS = (0.35, 0.0, 0.175)                     # a recovery section's common modes, in turn
GROUPS = (350e-3, -350e-3, 50e-3, -50e-3)       # its large reads at each, each followed by two reads
RECOVERY = len(LEVELS) * len(GROUPS) * 3        # 36 edges


def recovery(first):
    """A recovery section from edge `first`: its schedule entries [(edge, level)] and its large reads
    {edge: difference in V}; the read after each large one is forced to the other sign."""
    entries, large = [], {}
    for n, level in enumerate(LEVELS):
        start = first + n * len(GROUPS) * 3
        entries.append((start, level))
        for g, difference in enumerate(GROUPS):
            large[start + 3 * g] = difference
    return entries, large


def schedule_of(name):
    """(common-mode schedule, large reads {edge: V}, edges) of bench `name`."""
    if name == "path":
        entries, large = recovery(160)
        return [(0, 0.35), (120, 0.0), (134, 0.35), (144, 0.175), (154, 0.0)] + entries, large, 160 + RECOVERY
    if name == "ripple":
        entries, large = recovery(114)
        rest = [(150, 0.0), (164, 0.35), (174, 0.175), (184, 0.0), (194, 0.35), (204, 0.175), (214, 0.0),
                (224, 0.175)]
        return [(0, 0.35)] + entries + rest, large, 228
    if name == "shift":
        return [(0, 0.35), (130, 0.0), (144, 0.35), (154, 0.175), (164, 0.0)], {}, 170
    raise KeyError(name)


SCHEDULES = {name: schedule_of(name) for name in ("path", "ripple", "shift")}


def common_mode(schedule, k):
    level = schedule[0][1]
    for first, value in schedule:
        if k >= first:
            level = value
    return level


def signs(count, seed=SEED, run=RUN, forced=None):
    """count signs (True: BL above BLREF), drawn with equal odds, a sign forced to change after `run`
    equal ones; forced {edge: sign} sets those edges' signs (a draw is still taken at each, so the others
    are those of the sequence without them, but where the run rule sees a forced sign before them)."""
    forced = forced or {}
    draw = random.Random(seed)
    out = []
    for k in range(count):
        sign = draw.random() < 0.5
        if k in forced:
            sign = forced[k]
        elif len(out) >= run and all(previous == out[-1] for previous in out[-run:]):
            sign = not out[-1]
        out.append(sign)
    return out


def read_signs(large, edges):
    """The sign of every read of a schedule with large reads {edge: difference}: each large read's own,
    and the other sign for the read after it."""
    forced = {}
    for k, difference in large.items():
        forced[k], forced[k + 1] = difference > 0, difference < 0
    return signs(edges + 1, forced=forced)


def lines(schedule, k, plus, difference=STEP):
    """(BL, BLREF) for the read at edge k, of sign plus (True: BL above BLREF) and size |difference|."""
    size = abs(difference)
    level = common_mode(schedule, k)
    low = min(max(level - size / 2, 0.0), 0.35 - size)
    return (low + size, low) if plus else (low, low + size)


def read_lines(schedule, large, sign, k):
    return lines(schedule, k, sign[k], large.get(k, STEP))


def pwl(schedule, large, edges, index):
    sign = read_signs(large, edges)
    points = [(0.0, read_lines(schedule, large, sign, 0)[index])]
    for k in range(1, edges + 1):
        when = T0 + (k - 1) * PERIOD + SWITCH
        before, after = read_lines(schedule, large, sign, k - 1)[index], read_lines(schedule, large, sign, k)[index]
        if after != before:
            points += [(when, before), (when + EDGE, after)]
    return points


def steps(name):
    """The bitlines of bench `name` as steps, for a model whose inputs change at once: [(t, BL, BLREF)] in s
    and V, each pair holding from t on; each change is taken at the start of its source edge."""
    lines = []
    for index in (0, 1):
        points = pwl(*SCHEDULES[name], index)
        # points: the first value, then (start, before), (start + EDGE, after) for every change
        lines.append([(0.0, points[0][1])] + [(points[n][0], points[n + 1][1]) for n in range(1, len(points), 2)])
    out = []
    for when in sorted({t for line in lines for t, _ in line}):
        out.append((when,) + tuple([value for t, value in line if t <= when][-1] for line in lines))
    return out


def text(name):
    schedule, large, edges = SCHEDULES[name]
    out = [f"* Bitline stimulus of the {name} bench: generated by benches/gen_stim.py, do not edit.",
           f"* {edges} strobes from {T0 * 1e9:g} ns, 50 ns apart; +-3 mV, signs from seed {SEED} in runs of at most "
           f"{RUN}; common modes by edge: "
           + ", ".join(f"{first}: {level:g} V" for first, level in schedule)]
    if large:
        out.append("* large reads by edge (each followed by a +-3 mV read of the other sign): "
                   + ", ".join(f"{k}: {difference * 1e3:+g} mV" for k, difference in sorted(large.items())))
    for source, node, index in (("VBLS", "bl_s", 0), ("VBLRS", "blr_s", 1)):
        words = " ".join(f"{t * 1e9:.7g}n {v:.6g}" for t, v in pwl(schedule, large, edges, index)).split(" ")
        rows = [f"{source} {node} 0 PWL("]
        for n in range(0, len(words), 12):
            rows.append("+ " + " ".join(words[n:n + 12]))
        rows[-1] += ")"
        out += rows
    return "\n".join(out) + "\n"


def main():
    for name in SCHEDULES:
        (HERE / f"{name}_stim.spice").write_text(text(name))


if __name__ == "__main__":
    main()
