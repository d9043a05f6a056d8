"""The read checker: every strobe must drive DOUT to the expected level within 3 ns and hold it (DR8).

Each rising edge of STROBE (its 50 % crossing) in the counted window is one read. The expected level is
the sign of the input difference (BL - BLREF) at that edge: 1 when BL is above BLREF. The read's hold runs
from 3 ns after its edge (the decision-time limit) to 1 ns before the next edge; for the last read of the
window, to 1 ns before the next edge in the waveform or 49 ns after its own edge, whichever comes first,
and the waveform must reach that far (or the check fails). A read is

- wrong (an error) when DOUT is at or beyond VDD/2 on the wrong side anywhere in its hold: at any sample
  inside it, or at either end of it (interpolated between samples). VDD may be a waveform: DOUT is
  compared with VDD/2 sample by sample;
- late when DOUT reaches the expected level (its first crossing of VDD/2 that way between the edge and
  the hold's end) more than 3 ns after the edge, or when it was already there at the edge although the
  read before it, a correct one, expected the other level (the latch held instead of deciding, or moved
  before the strobe);
- correct otherwise. Its decision time runs from the STROBE edge to DOUT's 50 % crossing.

For each read the result also keeps its edge, its decision time (nan where DOUT held its level or never
reached it) and DOUT's level at its hold's end (True: above VDD/2), for records of a run.

A read can be both wrong and late (a decision after 3 ns leaves DOUT wrong at the hold's start); it is
counted in each figure, and once in fails. The first read of a window, a read after a wrong one, and a
read of the same sign as the correct one before it find DOUT already at its level: they are held, and
judged by the level held. A read after a correct read of the other sign must toggle DOUT within 3 ns. The
benches' signs follow a fixed pseudo-random order with runs of at most four of one sign
(benches/gen_stim.py), so that both kinds of read occur. Figures: reads, errors (reads wrong anywhere in
their hold), late, fails (reads wrong or late, each once), t_dec_ns (the worst decision time of the reads
that reached their level between their edge and their hold's end; nan if none did).
"""

import dataclasses
import math

import numpy as np

from kamsa import waves

LIMIT_S = 3e-9       # decision time: the hold starts this long after the edge
GUARD_S = 1e-9       # the hold ends this long before the next edge
LAST_S = 49e-9       # the last read's hold ends at most this long after its edge (one 50 ns period less GUARD_S)


@dataclasses.dataclass
class Reads:
    reads: int
    errors: int
    late: int
    t_dec_ns: float
    wrong_at: list       # edges of the wrong reads, s
    late_at: list        # edges of the late reads, s
    edges: list = dataclasses.field(default_factory=list)    # every read's edge, s
    delays: list = dataclasses.field(default_factory=list)   # every read's decision time, s (nan: none)
    levels: list = dataclasses.field(default_factory=list)   # DOUT above VDD/2 at every read's hold's end

    @property
    def fails(self):
        """Reads that are wrong or late, a read that is both counted once."""
        return len(set(self.wrong_at) | set(self.late_at))


def segment(time, value, lo, hi):
    """Times and values of a waveform from lo to hi: the samples strictly inside, and the values at both
    ends interpolated between samples."""
    inside = (time > lo) & (time < hi)
    ends = waves.at(time, value, [lo, hi])
    return (np.concatenate([[lo], time[inside], [hi]]), np.concatenate([[ends[0]], value[inside], [ends[1]]]))


def check(time, strobe, dout, vin, vdd, start, stop, limit=LIMIT_S):
    """Judge the reads whose STROBE edge lies in [start, stop). vdd may be a number or a waveform."""
    time, strobe, dout, vin = map(np.asarray, (time, strobe, dout, vin))
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if np.isfinite(stop) and time[-1] < stop:
        raise waves.WaveError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the window's end at {stop * 1e9:g} ns")
    every = waves.crossings(time, strobe - supply / 2, 0.0, rising=True)
    edges = every[(every >= start) & (every < stop)]
    if edges.size == 0:
        raise waves.WaveError(f"no STROBE edge between {start * 1e9:g} and {stop * 1e9:g} ns")
    later = every[every > edges[-1]]
    last_end = min(later[0] - GUARD_S, edges[-1] + LAST_S) if later.size else edges[-1] + LAST_S
    if last_end > time[-1]:
        raise waves.WaveError(f"the waveform ends at {time[-1] * 1e9:g} ns, before the last read's hold ends at "
                              f"{last_end * 1e9:g} ns")
    ends = np.append(edges[1:] - GUARD_S, last_end)
    if np.any(ends <= edges + limit):
        edge = edges[np.nonzero(ends <= edges + limit)[0][0]]
        raise waves.WaveError(f"the STROBE edge at {edge * 1e9:g} ns is followed by another within "
                              f"{(limit + GUARD_S) * 1e9:g} ns: no hold to judge")
    high = dout - supply / 2
    worst, wrong_at, late_at, previous = -math.inf, [], [], None
    delays, levels = [], []
    for edge, end in zip(edges, ends):
        levels.append(bool(waves.at(time, high, end) > 0))
        delays.append(math.nan)
        difference = waves.at(time, vin, edge)
        if difference == 0:
            raise waves.WaveError(f"the input difference is exactly 0 at {edge * 1e9:g} ns: no expected level")
        expected = bool(difference > 0)
        # wrong anywhere in the hold, from edge + limit to the hold's end
        _, held = segment(time, high, edge + limit, end)
        wrong = bool(np.any(held <= 0)) if expected else bool(np.any(held >= 0))
        if wrong:
            wrong_at.append(float(edge))
        # late: decided after the limit, or held when it had to toggle
        if bool(waves.at(time, high, edge) > 0) == expected:
            # No edge to time. Only a read that follows a correct read of the same sign, or the first
            # read, or a read after a wrong one, may hold DOUT; otherwise the latch did not decide.
            if previous is not None and previous != expected:
                late_at.append(float(edge))
        else:
            cross = waves.crossings(*segment(time, high, edge, end), 0.0, rising=expected)
            if cross.size:           # none: DOUT never reached its level, a wrong read (counted above)
                delay = float(cross[0] - edge)
                delays[-1] = delay
                worst = max(worst, delay)
                if delay > limit:
                    late_at.append(float(edge))
        previous = None if wrong else expected     # after a wrong read, DOUT's earlier level is no guide
    return Reads(len(edges), len(wrong_at), len(late_at), worst * 1e9 if worst > -math.inf else math.nan,
                 wrong_at, late_at, [float(edge) for edge in edges], delays, levels)


def check_file(path, start, stop, vdd=None, limit=LIMIT_S):
    """The same, from a wrdata file with columns v(strobe), v(dout), vin and (unless vdd is given) v(vdd)."""
    names = ["v(strobe)", "v(dout)", "vin"] + ([] if vdd is not None else ["v(vdd)"])
    data = waves.read(path, *names)
    supply = vdd if vdd is not None else data["v(vdd)"]
    return check(data["time"], data["v(strobe)"], data["v(dout)"], data["vin"], supply, start, stop, limit)
