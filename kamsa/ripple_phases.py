"""`make ripple-phases`: the ripple bench at all 20 phases of the ripple against the strobe (DR2).

The ripple deck (benches/ripple.sp) draws its ripple's phase from the sample's seed. Here the phase is
set in turn to k/20 of the ripple's period, k = 0 to 19, at slow 1.11 V and at fast 1.29 V (the ripple
rows' supplies), on one mismatch sample each (seed 1), and each run is judged as the ripple row judges
it (kamsa.path_post: calibration, then 112 reads, 100 at +-3 mV and the 12 large reads of the bench's
recovery section, all right within 3 ns).

The read margin on each plateau: the ripple is a square wave, so each read's strobe edge finds the supply
on its high plateau, on its low plateau, or within 1 ns of one of its edges. At each strobe edge after
DONE, the preamplifier's output difference v(outp) - v(outn), taken 0.2 ns before the edge at the
STROBE pin, is the latch's input. On each plateau, its gain from the bitlines is the difference between
its means over the +3 mV and the -3 mV reads (the large reads of the recovery section are left out of
the margins: |BL - BLREF| above twice the 3 mV), over 6 mV; each read's margin is its output difference in
the direction of the expected decision over that gain, in mV at the input: 3 mV for a path with no
offset, less the residual offset and the ripple's error on that plateau. The latch's own offset is not
in it. Printed: each run's code and failures, and the least margin on each plateau; a table goes to
build/ripple_phases/phases.md.

The reads are those after DONE's first rise after RST_N's rise (DONE may glitch while VDD ramps up).

    python -m kamsa.ripple_phases [--jobs 2] [--phases 20] [--judge-only]
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kamsa import path_post, spice, trim, waves

CASES = (("slow", 1.11), ("fast", 1.29))
SEED = 1
PERIOD = 30.3e-9            # the ripple's period in benches/ripple.sp
BEFORE = 0.2e-9             # the output difference is read this long before each strobe edge
NEAR_EDGE = 1e-9            # a strobe edge this close to a ripple edge is on neither plateau
INPUT = 3e-3                # the reads' input difference, V
STOP, COUNT = 11.35e-6, 112  # as the ripple row's post: 100 reads at +-3 mV and 12 large ones
OUT = spice.ROOT / "build" / "ripple_phases"


class PhaseError(ValueError):
    """A run can't be judged: a missing column, no reads on a plateau, or no gain."""


def deck(phase):
    """benches/ripple.sp with the ripple's phase fixed at `phase` (a share of the period) and the
    preamplifier's outputs written out."""
    text = (spice.ROOT / "benches" / "ripple.sp").read_text()
    text, found = re.subn(r"(?m)^\.param ripple_phase\s*=.*$", f".param ripple_phase = {phase:.6g}", text)
    if found != 1:
        raise PhaseError("benches/ripple.sp has no single '.param ripple_phase' line")
    text, found = re.subn(r"(?m)^(save .*)$", r"\1 xcol.outp xcol.outn", text)
    if found != 1:
        raise PhaseError("benches/ripple.sp has no single save line")
    text, found = re.subn(r"(?m)^(wrdata ripple\.txt .*)$", r"\1 v(xcol.outp) v(xcol.outn)", text)
    if found != 1:
        raise PhaseError("benches/ripple.sp has no single wrdata line for ripple.txt")
    return text


def plateau_margins(path, first, stop=STOP, input_v=INPUT):
    """{plateau: (least margin mV, reads, gain)} for 'high' and 'low', from a ripple.txt with outputs."""
    data = waves.read(path, "v(vdd)", "v(strobe)", "vin", "v(xcol.outp)", "v(xcol.outn)")
    time, supply = data["time"], data["v(vdd)"]
    edges = waves.crossings(time, data["v(strobe)"] - supply / 2, 0.0, rising=True)
    edges = edges[(edges > first) & (edges <= stop)]
    if edges.size == 0:
        raise PhaseError(f"{path}: no strobe edge after {first * 1e6:.4g} us")
    # the ripple's plateaus: above or below the supply's mean over the reads, away from its edges
    window = (time >= edges[0]) & (time <= edges[-1])
    middle = float(np.mean(supply[window]))
    above = supply >= middle
    turns = time[1:][above[1:] != above[:-1]]
    result = {}
    diff = waves.at(time, data["v(xcol.outp)"] - data["v(xcol.outn)"], edges - BEFORE)
    vin = waves.at(time, data["vin"], edges - BEFORE)
    sign = np.where(np.abs(vin) <= 2 * input_v, np.sign(vin), 0.0)      # 0: a large read, left out
    level = waves.at(time, supply, edges)
    near = np.array([turns.size and np.min(np.abs(turns - edge)) < NEAR_EDGE for edge in edges], dtype=bool)
    small = sign != 0
    for name, chosen in (("high", (level >= middle) & ~near & small), ("low", (level < middle) & ~near & small)):
        pos, neg = chosen & (sign > 0), chosen & (sign < 0)
        if not pos.any() or not neg.any():
            raise PhaseError(f"{path}: the {name} plateau holds no read of one sign")
        gain = (np.mean(diff[pos]) - np.mean(diff[neg])) / (2 * input_v)
        if not gain > 0:
            raise PhaseError(f"{path}: the {name} plateau gives a gain of {gain:.3g}: the outputs don't follow the input")
        margins = sign[chosen] * diff[chosen] / gain
        result[name] = (float(np.min(margins)) * 1e3, int(chosen.sum()), float(gain))
    return result


def reads_start(path):
    """DONE's first rise after RST_N's rise: a glitch of DONE while VDD ramps up is no end of calibration."""
    data = waves.read(path, "v(done)", "v(rst_n)", "v(vdd)")
    time, half = data["time"], data["v(vdd)"] / 2
    released = waves.crossings(time, data["v(rst_n)"] - half, 0.0, rising=True)
    if released.size == 0:
        raise PhaseError(f"{path}: RST_N never rose")
    done = waves.crossings(time, data["v(done)"] - half, 0.0, rising=True)
    done = done[done > released[0]]
    if done.size == 0:
        raise PhaseError(f"{path}: DONE never rose after RST_N did")
    return float(done[0])


def judge(out, corner, vdd, k, printed_code):
    """The figures of one finished run, from its folder's ripple.txt."""
    judged = path_post.figures(out / "ripple.txt", STOP, 0, count=COUNT)
    margins = plateau_margins(out / "ripple.txt", reads_start(out / "ripple.txt"))
    return dict(corner=corner, vdd=vdd, k=k, code=printed_code, fails=judged["fails"],
                high=margins["high"][0], low=margins["low"][0], gain=margins["high"][2])


def folder(corner, vdd, k):
    return OUT / f"{corner}-{vdd:g}V-p{k:02d}"


def run_one(corner, vdd, k, phases):
    where = spice.corner(corner, vdd)
    out = folder(corner, vdd, k)
    out.mkdir(parents=True, exist_ok=True)
    template = out / "ripple.sp"
    template.write_text(deck(k / phases))
    log = run_deck(template, where, out)
    return judge(out, corner, vdd, k, int(spice.figures(log)["code"][-1]))


EXPECTED = ("code", "phase_deg")


def ngspice_batch(path):
    """(exit code, log) of one batch run of a deck in its own folder, one thread."""
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(path.parent))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True, text=True,
                          timeout=1800)
    return done.returncode, done.stdout + done.stderr


def run_deck(template, where, out, execute=ngspice_batch):
    """The deck's log (kamsa.spice.run). A run that stops with "timestep too small" is run again with each of
    kamsa.trim's RETRIES in turn, as the ripple bench's runs are (kamsa/shift.py): the deck that
    kamsa.spice.run wrote (ripple.sp) copied as ripple_NAME.sp with steps of at most 1 ns, then trtol 1,
    then also 4 ns steps, then chgtol 1e-16 (which can't be set on this deck, whose header has an .option
    line of its own: that retry is a SimError that says so); the stalled log is kept as run_stalled.log,
    each retry's as run_NAME.log, and the passing one becomes run.log. Any other fault, or a stall of
    every retry, is a SimError. (The deck's first run takes its own trtol 5 and 5 ns steps; at fast 1.29 V, schematic,
    seed 1, every phase stalled on the supply's ramp at 0.43 us with them.)"""
    try:
        return spice.run(template, where, out, SEED, expected=EXPECTED)
    except spice.SimError:
        log = out / "run.log"
        if not log.is_file() or not trim.STALL.search(log.read_text()):
            raise
    deck = out / "ripple.sp"
    (out / "run.log").replace(out / "run_stalled.log")
    for suffix, xtrtol, step, chgtol in trim.RETRIES:
        try:
            copy = trim.retried(deck, suffix, xtrtol, step, chgtol)
        except trim.BenchError as error:
            raise spice.SimError(f"{deck} stalled, and its retry {suffix} can't be made: {error}") from None
        code, text = execute(copy)
        (out / f"run_{suffix}.log").write_text(text)
        if trim.STALL.search(text):
            continue
        spice.check_log(text, EXPECTED, code, f"ngspice on {copy}")
        (out / "run.log").write_text(text)
        return text
    raise spice.SimError(f"{deck}: timestep too small in the first run and in every retry ({', '.join(r[0] for r in trim.RETRIES)})")


def rejudge(corner, vdd, k, phases):
    """A finished run judged again from its folder (its log and waveforms), with no simulation."""
    out = folder(corner, vdd, k)
    log = (out / "run.log").read_text() if (out / "run.log").is_file() else ""
    spice.check_log(log, ("code", "phase_deg"), 0, f"ngspice log of {out}")
    return judge(out, corner, vdd, k, int(spice.figures(log)["code"][-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ripple bench at every phase of the ripple")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--phases", type=int, default=20)
    parser.add_argument("--judge-only", action="store_true",
                        help="judge the runs already in build/ripple_phases/ again, with no simulation")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.phases < 1:
        print("error: --jobs and --phases must be positive", file=sys.stderr)
        return 2
    cases = [(corner, vdd, k) for corner, vdd in CASES for k in range(args.phases)]
    print(f"# ripple bench at {args.phases} phases, slow 1.11 V and fast 1.29 V, seed {SEED}; "
          f"{len(cases)} runs, {args.jobs} at a time (schematic)", flush=True)
    rows, failed = [], 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        work = rejudge if args.judge_only else run_one
        futures = {pool.submit(work, corner, vdd, k, args.phases): (corner, vdd, k) for corner, vdd, k in cases}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            corner, vdd, k = futures[future]
            try:
                row = future.result()
            except (spice.SimError, waves.WaveError, PhaseError, KeyError) as error:
                failed += 1
                print(f"error: {corner} {vdd:g} V phase {k}/{args.phases}: {error}", file=sys.stderr, flush=True)
                continue
            rows.append(row)
            print(f"[{done}/{len(cases)}] {corner} {vdd:g} V phase {k}/{args.phases}: code {row['code']}, "
                  f"fails {row['fails']}, margin high {row['high']:.3f} mV, low {row['low']:.3f} mV", flush=True)
    rows.sort(key=lambda row: (row["corner"], row["k"]))
    lines = ["| corner | VDD | phase | code | fails | margin, high plateau (mV) | margin, low plateau (mV) |",
             "|---|---|---|---|---|---|---|"]
    lines += [f"| {r['corner']} | {r['vdd']:g} V | {r['k']}/{args.phases} | {r['code']} | {r['fails']} | "
              f"{r['high']:.3f} | {r['low']:.3f} |" for r in rows]
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "phases.md").write_text("\n".join(lines) + "\n")
    for corner, vdd in CASES:
        mine = [r for r in rows if r["corner"] == corner]
        if mine:
            print(f"{corner}_fails = {sum(r['fails'] for r in mine)}")
            print(f"{corner}_margin_mv = {min(min(r['high'], r['low']) for r in mine):.4g}")
    print(f"# table: {OUT / 'phases.md'}")
    if failed:
        print(f"error: {failed} of {len(cases)} runs failed", file=sys.stderr)
        return 1
    return 0 if all(r["fails"] == 0 for r in rows) else 3


if __name__ == "__main__":
    sys.exit(main())
