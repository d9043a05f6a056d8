"""The offset extractor: the trip point of the path on a slow ramp of input difference.

A deck ramps the input difference (BL - BLREF) slowly across the expected trip point while the latch is
strobed, and writes v(strobe), v(dout) and vin (the input difference) with wrdata (see kamsa.waves).
At each rising STROBE edge in the window the input difference is read, and the decision is DOUT's level
1 ns before the next edge. The trip point is the input difference at which the decisions change from 0
to 1: the threshold that misclassifies the fewest decisions (the middle one where several do, as in a
band of alternating decisions), taken midway between the two neighbouring ramp values that bracket it.
The offset of the path is the trip point itself (a positive offset makes the path read 1 at zero input,
so it trips at a negative input difference: offset = -trip).

Both ramp directions work. A ramp whose decisions never change, or change the wrong way round (1 below,
0 above), has no trip point and raises TripError, as does a file that can't be read.
"""

import argparse
import dataclasses
import sys

import numpy as np

from kamsa import waves


class TripError(ValueError):
    """No trip point can be found in this ramp."""


@dataclasses.dataclass
class Trip:
    trip: float       # V, input difference at which the decision turns from 0 to 1
    low: float        # V, the ramp value just below the trip (decision 0)
    high: float       # V, the ramp value just above it (decision 1)
    misses: int       # decisions on the wrong side of the trip (noise, settling, decision memory)
    points: int
    first_one: float  # V, the lowest ramp value decided 1: with last_zero, the band where the
    last_zero: float  # decisions are not yet steady (first_one > last_zero when there is none)

    @property
    def offset(self):
        """Input-referred offset of the path, V: the input that it reads as zero, negated."""
        return -self.trip

    @property
    def step(self):
        return self.high - self.low


def decisions(time, strobe, dout, vin, vdd, start=0.0, stop=np.inf):
    """(input difference at each STROBE edge, decision held after it) for the edges in [start, stop)."""
    time, strobe, dout, vin = map(np.asarray, (time, strobe, dout, vin))
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if np.isfinite(stop) and time[-1] < stop:
        raise waves.WaveError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the window's end at {stop * 1e9:g} ns")
    edges = waves.crossings(time, strobe - supply / 2, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size < 2:
        raise TripError("fewer than two STROBE edges in the window")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + period <= time[-1]]
    held = edges + period - 1e-9
    return waves.at(time, vin, edges), waves.at(time, dout - supply / 2, held) > 0


def trip(values, ones):
    """The trip point of decisions 'ones' (bool) taken at input differences 'values' (V)."""
    values, ones = np.asarray(values, dtype=float), np.asarray(ones, dtype=bool)
    if values.size < 2 or values.size != ones.size:
        raise TripError("too few decisions")
    order = np.argsort(values, kind="stable")
    values, ones = values[order], ones[order]
    if ones.all() or not ones.any():
        raise TripError(f"every decision is {int(ones[0])} from {values[0] * 1e3:.4g} to {values[-1] * 1e3:.4g} mV: "
                        "the trip point lies outside the ramp")
    # misclassified if the threshold sits after index k: ones at or before k, zeros after k
    wrong = np.cumsum(ones) + (np.sum(~ones) - np.cumsum(~ones))
    # A path with decision memory alternates 1, 0, 1, 0 over a narrow band around its trip point, and
    # every threshold inside the band misclassifies as few: take the middle one of those, the band's
    # centre, where the decisions are half ones.
    best = np.flatnonzero(wrong == wrong.min())
    k = int(best[(best.size - 1) // 2])
    if k + 1 >= values.size:
        raise TripError("the decisions turn from 1 to 0 along the ramp: the path reads inverted")
    misses = int(wrong[k])
    if misses * 2 >= values.size or not (np.mean(ones[k + 1:]) > 0.5 and np.mean(ones[:k + 1]) < 0.5):
        raise TripError("the decisions turn from 1 to 0 along the ramp: the path reads inverted")
    low, high = float(values[k]), float(values[k + 1])
    return Trip(0.5 * (low + high), low, high, misses, int(values.size),
                float(values[ones].min()), float(values[~ones].max()))


def turn(values, ones, rising=True):
    """(near, far): on a ramp in read order, the last value decided on the near side before the first one
    decided on the far side (rising: near 0 and far 1, on increasing values; falling: near 1 and far 0, on
    decreasing values). The trip point approached from that side lies midway between them.

    A ramp that starts on the far side, never reaches it, runs the wrong way, or holds a value that is not
    a finite number raises TripError."""
    values, ones = np.asarray(values, dtype=float), np.asarray(ones)
    if values.ndim != 1 or values.size < 2 or values.size != ones.size:
        raise TripError(f"{values.size} values and {ones.size} decisions: not a ramp")
    if not np.all(np.isfinite(values)) or ones.dtype != bool:
        raise TripError("a value is not a finite number, or a decision not a boolean")
    steps = np.diff(values)
    if not (np.all(steps > 0) if rising else np.all(steps < 0)):
        raise TripError(f"the values do not {'rise' if rising else 'fall'} along the ramp")
    far = bool(rising)
    if ones[0] == far:
        raise TripError(f"the ramp starts on its far side at {values[0] * 1e3:.4g} mV")
    hits = np.flatnonzero(ones == far)
    if hits.size == 0:
        raise TripError(f"the ramp never turns between {values[0] * 1e3:.4g} and {values[-1] * 1e3:.4g} mV")
    j = int(hits[0])
    return float(values[j - 1]), float(values[j])


def file_decisions(path, start=0.0, stop=np.inf, vdd=None):
    """decisions() of the edges in [start, stop) of a wrdata file (its v(vdd) column, or vdd)."""
    names = ["v(strobe)", "v(dout)", "vin"] + ([] if vdd is not None else ["v(vdd)"])
    data = waves.read(path, *names)
    supply = vdd if vdd is not None else data["v(vdd)"]
    return decisions(data["time"], data["v(strobe)"], data["v(dout)"], data["vin"], supply, start, stop)


def from_file(path, start=0.0, stop=np.inf, vdd=None):
    return trip(*file_decisions(path, start, stop, vdd))


def main(argv=None):
    parser = argparse.ArgumentParser(description="trip point of a slow ramp, from a wrdata file")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, default=0.0, help="first STROBE edge counted, s")
    parser.add_argument("--stop", type=float, default=np.inf, help="edges from here on are not counted, s")
    parser.add_argument("--vdd", type=float, help="the supply, where the file has no v(vdd) column")
    parser.add_argument("--name", default="trip", help="the figure's name")
    args = parser.parse_args(argv)
    try:
        found = from_file(args.file, args.start, args.stop, args.vdd)
    except (TripError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_mv = {found.trip * 1e3:.6g}")
    print(f"{args.name}_step_mv = {found.step * 1e3:.6g}")
    print(f"{args.name}_misses = {found.misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
