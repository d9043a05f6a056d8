"""The read checker: every strobe must drive DOUT to the expected level within 3 ns (DR8).

Each rising edge of STROBE (its 50 % crossing) in the counted window is one read. The expected level is
the sign of the input difference (BL - BLREF) at that edge: 1 when BL is above BLREF. A read is

- wrong (an error) when the level that DOUT holds before the next read (1 ns before the next edge, or
  20 ns after this one) is not the expected one;
- late when DOUT reaches the expected level more than 3 ns after the edge, or when it was already there
  before the edge although the read before it, a correct one, expected the other level (the latch held
  instead of deciding);
- correct otherwise. Its decision time runs from the STROBE edge to DOUT's 50 % crossing.

The first read of a window, a read after a wrong one, and a read of the same sign as the correct one before
it find DOUT already at its level: they are held, and judged by the level held. A read after a correct
read of the other sign must toggle DOUT within 3 ns. The benches' signs follow a fixed pseudo-random order
with runs of at most four of one sign (benches/gen_stim.py), so that both kinds of read occur. Figures:
reads, errors, late, t_dec_ns (the worst decision time of the reads that toggled; nan if none did).
"""

import dataclasses
import math

import numpy as np

from kamsa import waves

LIMIT_S = 3e-9


@dataclasses.dataclass
class Reads:
    reads: int
    errors: int
    late: int
    t_dec_ns: float
    wrong_at: list       # times of the wrong reads, s
    late_at: list        # times of the late reads, s

    @property
    def fails(self):
        return self.errors + self.late


def check(time, strobe, dout, vin, vdd, start, stop, limit=LIMIT_S):
    """Judge the reads whose STROBE edge lies in [start, stop). vdd may be a number or a waveform."""
    time, strobe, dout, vin = map(np.asarray, (time, strobe, dout, vin))
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if np.isfinite(stop) and time[-1] < stop:
        raise waves.WaveError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the window's end at {stop * 1e9:g} ns")
    edges = waves.crossings(time, strobe - supply / 2, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise waves.WaveError(f"no STROBE edge between {start * 1e9:g} and {stop * 1e9:g} ns")
    if edges[-1] + 2 * limit > time[-1]:
        raise waves.WaveError("the waveform ends within 6 ns of the last counted STROBE edge")
    high = dout - supply / 2
    errors, late, worst, wrong_at, late_at, previous = 0, 0, -math.inf, [], [], None
    for number, edge in enumerate(edges):
        difference = waves.at(time, vin, edge)
        if difference == 0:
            raise waves.WaveError(f"the input difference is exactly 0 at {edge * 1e9:g} ns: no expected level")
        expected = bool(difference > 0)
        # The decision held: DOUT 1 ns before the next edge, or 20 ns after this one for the last read.
        held_at = min(edges[number + 1] - 1e-9, edge + 20e-9) if number + 1 < edges.size else min(edge + 20e-9, time[-1])
        if bool(waves.at(time, high, held_at) > 0) != expected:
            errors += 1
            wrong_at.append(float(edge))
            previous = None          # the next read's earlier level is then no guide
            continue
        before = bool(waves.at(time, high, edge) > 0)
        if before == expected:
            # No edge to time. Only a read that follows a correct read of the same sign, or the first
            # read, may hold DOUT; otherwise the latch did not decide.
            if previous is not None and previous != expected:
                late += 1
                late_at.append(float(edge))
        else:
            window = time > edge
            cross = waves.crossings(time[window], high[window], 0.0, rising=expected)
            delay = float(cross[0] - edge)
            worst = max(worst, delay)
            if delay > limit:
                late += 1
                late_at.append(float(edge))
        previous = expected
    return Reads(len(edges), errors, late, worst * 1e9 if worst > -math.inf else math.nan, wrong_at, late_at)


def check_file(path, start, stop, vdd=None, limit=LIMIT_S):
    """The same, from a wrdata file with columns v(strobe), v(dout), vin and (unless vdd is given) v(vdd)."""
    names = ["v(strobe)", "v(dout)", "vin"] + ([] if vdd is not None else ["v(vdd)"])
    data = waves.read(path, *names)
    supply = vdd if vdd is not None else data["v(vdd)"]
    return check(data["time"], data["v(strobe)"], data["v(dout)"], data["vin"], supply, start, stop, limit)
