"""Writes the synthetic waveform files in this folder (generated; run `python tests/cases/make_cases.py`).

Each file has the layout of ngspice's wrdata with wr_singlescale and wr_vecnames: a header of names, then
time and the vectors, one row per point. STROBE runs at 20 MHz with 0.1 ns edges and 1.2 V; the input
difference (vin) changes 2 ns after each rising edge; DOUT moves to its new level over 0.2 ns, centred on
the decision time after the edge. The answers that the tests expect are written beside each case here.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD, VDD, STEP_T = 50e-9, 1.2, 0.1e-9


def grid(periods):
    """Coarse points every 2.5 ns, fine ones (0.1 ns) from 1 ns before to 6 ns after each rising edge,
    and around each falling edge and input change: small files with sharp edges."""
    parts = [np.arange(0, periods * PERIOD, 2.5e-9)]
    for k in range(periods):
        edge = k * PERIOD
        parts += [edge + np.arange(-1e-9, 6e-9, STEP_T), edge + PERIOD / 2 + np.arange(-0.3e-9, 0.4e-9, STEP_T)]
    time = np.unique(np.round(np.concatenate(parts), 13))
    return time[(time >= 0) & (time < periods * PERIOD)]


def strobe_wave(time):
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / 0.1e-9, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 0.1e-9, 0, 1)
    return VDD * (rise - fall)


def build(levels, ones, delays, start_level=0, strobes=None):
    """levels: vin for each read; ones: decision of each read; delays: decision time of each read (s)."""
    count = len(levels)
    time = grid(count + 1)
    vin = np.full(time.shape, levels[0])
    dout = np.full(time.shape, float(start_level))
    for k in range(count):
        edge = k * PERIOD + 0.05e-9          # 50 % of the rising strobe edge
        vin[time >= edge + 2e-9 - PERIOD] = levels[k] if k else levels[0]
        # DOUT moves from its level before to the new one around edge + delay
        centre = edge + delays[k]
        share = np.clip((time - (centre - 0.1e-9)) / 0.2e-9, 0, 1)
        before = dout[np.searchsorted(time, edge)]
        after = float(ones[k])
        mask = time >= edge
        dout[mask] = before + (after - before) * share[mask]
    # vin for read k must hold from 2 ns after edge k-1 to 2 ns after edge k
    vin = np.empty(time.shape)
    for k in range(count + 1):
        lo = (k - 1) * PERIOD + 0.05e-9 + 2e-9 if k else -1
        vin[time >= lo] = levels[min(k, count - 1)]
    return time, strobe_wave(time), dout * VDD, vin


def write(name, time, strobe, dout, vin):
    with open(HERE / name, "w") as stream:
        stream.write(f" {'time':<16}{'v(strobe)':<16}{'v(dout)':<16}{'vin':<16}\n")
        for row in zip(time, strobe, dout, vin):
            stream.write(" " + "".join(f"{value: .6e} " for value in row) + "\n")


def ramp(name, trip, low, high, count, rising=True):
    levels = np.linspace(low, high, count) if rising else np.linspace(high, low, count)
    ones = levels > trip
    write(name, *build(list(levels), list(ones), [1.0e-9] * count))


def main():
    # trip points: rising ramp with a positive trip, falling ramp with a negative one
    ramp("trip_pos.txt", trip=0.3125e-3, low=-1.0e-3, high=1.0e-3, count=21)           # answer 0.35 mV (0.3..0.4 bracket)
    ramp("trip_neg.txt", trip=-0.4375e-3, low=-1.0e-3, high=1.0e-3, count=21, rising=False)  # answer -0.45 mV (-0.5..-0.4)
    text = (HERE / "trip_pos.txt").read_text()
    half = text[: len(text) // 2]
    (HERE / "trip_truncated.txt").write_text(half[: half.rindex("\n") + 30] + "\n")       # last row cut short
    (HERE / "trip_short.txt").write_text(half[: half.rindex("\n") + 1])                    # whole rows, ends early
    lines = text.split("\n")
    lines[100] = lines[100].replace("e-", "x-", 1)
    (HERE / "trip_garbled.txt").write_text("\n".join(lines))
    levels = list(np.linspace(-1e-3, 1e-3, 21))
    write("trip_inverted.txt", *build(levels, [v < 0.2e-3 for v in levels], [1e-9] * 21))
    # reads: alternating +3 / -3 mV
    signs = [1, -1] * 5
    levels = [3e-3 * s for s in signs]
    write("reads_ok.txt", *build(levels, [s > 0 for s in signs], [1.2e-9] * 10))           # 10 reads, 0 errors, t_dec 1.2 ns
    delays = [1.0e-9] * 10
    delays[3], delays[6] = 2.0e-9, 1.5e-9
    write("reads_worst_late.txt", *build(levels, [s > 0 for s in signs], delays))           # t_dec 2.0 ns (read 3 of 10)
    delays = [1.0e-9] * 10
    delays[2], delays[7] = 1.5e-9, 2.0e-9
    write("reads_worst_early.txt", *build(levels, [s > 0 for s in signs], delays))          # t_dec 2.0 ns (read 7 of 10)
    ones = [s > 0 for s in signs]
    ones[4] = ones[3]                                                                        # read 4 holds: no toggle
    write("reads_missing.txt", *build(levels, ones, [1.2e-9] * 10))                          # 1 error
    write("reads_swapped.txt", *build(levels, [s < 0 for s in signs], [1.2e-9] * 10))       # 10 errors
    write("reads_slow.txt", *build(levels, [s > 0 for s in signs], [3.5e-9] * 10))          # 10 late, t_dec 3.5 ns


if __name__ == "__main__":
    main()
