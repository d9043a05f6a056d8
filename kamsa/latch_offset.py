"""The latch's own input offset: its block bench (benches/latch.sp) over fixed mismatch seeds.

For one seed the bench runs with no alternating difference (vid = 0), a 10 ns strobe period (first
strobe at 150 ns, largest step 50 ps: the decisions, not the delays, are read) and a
difference ramped linearly over the counted strobes (ramp, e.g. 32 mV from -16 to +16 mV); it prints
each counted strobe's decision dec<k> (Q before STROBE falls) and the difference at its edge vd<k>_mv.
The decisions must read 0 ... 0 1 ... 1, with at most a short band between in which they alternate
(decision memory; none at either end). The trip point is the band's middle, from the 0 before the first
1 to the 1 after the last 0 (for a clean change: the middle between the last 0 and the first 1):

    vos = (vd_before_first1 + vd_after_last0) / 2        (mV; Q = 1 needs INP - INN above vos)

and over the seeds the module prints the mean and the sample sigma (n - 1) of vos. The step between
strobes (ramp / (ncount - 1)) bounds each trip point's error to half a step.

    python -m kamsa.latch_offset --corner tt --seeds 1-20 [--ramp 32] [--ncount 33] [--jobs 2]
                                 [--out build/latch_offset]

A failed run, a missing or repeated figure, no change of decision within the ramp, or a band wider than
4 steps fails the whole command (exit 1): no trip point is guessed. The widest band is printed.
"""

import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kamsa import dacstep, spice

BENCH = spice.ROOT / "benches" / "latch.sp"


class OffsetError(RuntimeError):
    """A run or a log that cannot give a trip point."""


def strobes(found, count):
    """[(vd_mv, decision)] of the counted strobes, in order, from {name: [values]}."""
    rows = []
    for k in range(1, count + 1):
        pair = []
        for name in (f"vd{k}_mv", f"dec{k}"):
            values = found.get(name)
            if not values:
                raise OffsetError(f"the bench printed no {name}")
            if len(values) != 1 or not math.isfinite(values[0]):
                raise OffsetError(f"{name} = {values}")
            pair.append(values[0])
        if pair[1] not in (0.0, 1.0):
            raise OffsetError(f"dec{k} = {pair[1]:g} is not a decision")
        rows.append((pair[0], int(pair[1])))
    return rows


MAX_BAND_STEPS = 4


def trip_band(rows):
    """(vos, band) in mV from the ramp's strobes.

    Below the band every decision is 0, above it every decision is 1; inside it they may alternate
    (decision memory). The band runs from the strobe before the first 1 (a 0) to the strobe after the
    last 0 (a 1); vos is its middle. A clean
    change gives a band of one ramp step. A band wider than MAX_BAND_STEPS steps, a 1 at the first
    strobe or a 0 at the last fails."""
    if len(rows) < 3:
        raise OffsetError("fewer than 3 strobes")
    steps = [b[0] - a[0] for a, b in zip(rows, rows[1:])]
    if not all(step > 0 for step in steps):
        raise OffsetError("the ramp does not rise from strobe to strobe: swapped sign?")
    decisions = [decision for _, decision in rows]
    shown = "".join(map(str, decisions))
    if decisions[0] == 1 or decisions[-1] == 0:
        raise OffsetError(f"the trip point lies outside the ramp {rows[0][0]:g} .. {rows[-1][0]:g} mV "
                          f"(decisions {shown})")
    first_one = decisions.index(1)
    last_zero = len(decisions) - 1 - decisions[::-1].index(0)
    low, high = rows[first_one - 1][0], rows[last_zero + 1][0]
    if last_zero + 1 - (first_one - 1) > MAX_BAND_STEPS:
        raise OffsetError(f"the decisions alternate over {last_zero - first_one + 2} steps: {shown}")
    return (low + high) / 2, high - low


def trip_point(rows):
    """vos (mV): the middle of the band where the decisions change (trip_band)."""
    return trip_band(rows)[0]


def run_seed(where, seed, out, ramp_mv, count):
    params = [("vid", 0), ("per", "10n"), ("t1", "150n"), ("tmax", "50p"), ("ncount", count), ("ramp", f"{ramp_mv}m")]
    text = spice.run(BENCH, where, Path(out) / f"s{seed}", seed=seed, params=params)
    return trip_band(strobes(spice.figures(text), count))


def spread(values):
    """(mean, sample sigma) of the trip points; two at least."""
    if len(values) < 2:
        raise OffsetError("a sigma needs two samples at least")
    return statistics.fmean(values), statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", default="1-20")
    parser.add_argument("--ramp", type=float, default=32.0, help="mV, swept over the counted strobes")
    parser.add_argument("--ncount", type=int, default=33)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        where = spice.corner(args.corner)
        chosen = dacstep.seeds(args.seeds)
        out = Path(args.out or spice.ROOT / "build" / "latch_offset" / args.corner)
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            found = list(pool.map(lambda seed: run_seed(where, seed, out, args.ramp, args.ncount), chosen))
        trips = [trip for trip, _ in found]
        mean, sigma = spread(trips)
    except (spice.SimError, OffsetError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    step = args.ramp / (args.ncount - 1)
    print(f"# latch offset at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C; "
          f"{len(chosen)} seeds; ramp {args.ramp:g} mV in steps of {step:.3g} mV; schematic netlist")
    for seed, (trip, band) in zip(chosen, found):
        print(f"seed {seed:3d}: vos {trip:+.3f} mV, band {band:.3f} mV")
    print(f"vos_mean_mv = {mean:.4f}")
    print(f"vos_sigma_mv = {sigma:.4f}")
    print(f"vos_worst_mv = {max(trips, key=abs):.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"band_max_mv = {max(band for _, band in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
