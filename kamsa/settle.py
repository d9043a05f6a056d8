"""Start-up time of the bias and the preamplifier, from the startup bench's waveforms.

The deck writes startup.txt with v(vdd), v(strobe), vbn, vbp, vbnc, outp and outn. Time zero of the
figure is VDD's 90 % crossing (90 % of its final value). A quantity is settled from the first time after
which it stays within its band of its final value (the mean of its last `--tail` seconds):

    vbn, vbp, vbnc     within 2 mV
    (outp + outn)/2    within 2 mV
    outp - outn        within 0.1 mV x gain; gain = final / input difference

each sampled at the rising STROBE edges, where the latch decides: the latch's kick on the outputs (and,
through the cascodes, on VBNC) dies out within a strobe period and is not the settling of the bias.

The file must reach the deck's stop time (`--stop`, within 1 ns): a record cut short, even on a row
boundary, would take its "final" values from wherever it ends, and a drifting node would seem settled.

t_settle_us is the latest of these; the time of each is printed too. A quantity that is still outside its
band in the final window, or a file that can't be read, is an error.

    python -m kamsa.settle [DIR] --stop 5e-6 [--input 3e-3] [--tail 0.5e-6]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kamsa import waves

BIAS_BAND = 2e-3
CM_BAND = 2e-3
DIFF_BAND_IN = 0.1e-3


class SettleError(ValueError):
    """The quantity never settles within the record."""


def settled_after(time, value, band, tail):
    """First time after which |value - final| <= band for good; final = mean over the last tail seconds."""
    time, value = np.asarray(time), np.asarray(value)
    final = float(np.mean(value[time >= time[-1] - tail]))
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size == 0:
        return float(time[0]), final
    last = outside[-1]
    if time[last] >= time[-1] - tail:
        raise SettleError(f"still {abs(value[last] - final) * 1e3:.3g} mV from its final value at {time[last] * 1e6:.4g} us")
    return float(time[last + 1]) if last + 1 < time.size else float(time[-1]), final


def named(name, function, *args):
    try:
        return function(*args)
    except SettleError as error:
        raise SettleError(f"{name}: {error}") from None


STOP_SLACK = 1e-9


def figures(path, difference, tail, stop):
    data = waves.read(path, "v(vdd)", "v(strobe)", "vbn", "vbp", "vbnc", "outp", "outn")
    time, supply = data["time"], data["v(vdd)"]
    if not stop > 0:
        raise waves.WaveError(f"{path}: the stop time must be given and positive, not {stop!r}")
    if abs(time[-1] - stop) > STOP_SLACK:
        raise waves.WaveError(f"{path}: the record ends at {time[-1] * 1e6:.6g} us, not at the deck's stop time "
                              f"{stop * 1e6:.6g} us")
    top = float(np.mean(supply[time >= time[-1] - tail]))
    crossed = waves.crossings(time, supply, 0.9 * top, rising=True)
    if crossed.size == 0:
        raise waves.WaveError(f"{path}: VDD never crossed 90 % of {top:.4g} V")
    start = float(crossed[0])
    edges = waves.crossings(time, data["v(strobe)"] - supply / 2, 0.0, rising=True)
    edges = edges[edges > start]
    if edges.size < 10:
        raise waves.WaveError(f"{path}: fewer than ten STROBE edges after VDD rose")
    found = {}
    for name in ("vbn", "vbp", "vbnc"):
        found[name] = named(name, settled_after, edges, waves.at(time, data[name], edges), BIAS_BAND, tail)[0]
    common = waves.at(time, (data["outp"] + data["outn"]) / 2, edges)
    found["outcm"] = named("the outputs' common mode", settled_after, edges, common, CM_BAND, tail)[0]
    diff = waves.at(time, data["outp"] - data["outn"], edges)
    final = float(np.mean(diff[edges >= time[-1] - tail]))
    gain = final / difference
    if not 1 < abs(gain) < 1000:
        raise SettleError(f"the differential output's final value {final * 1e3:.4g} mV gives a gain of {gain:.3g}")
    found["outdiff"] = named("the output difference", settled_after, edges, diff, DIFF_BAND_IN * abs(gain), tail)[0]
    latest = max(found.values())
    result = {f"t_{name}_us": max(0.0, value - start) * 1e6 for name, value in found.items()}
    result["t_settle_us"] = max(0.0, latest - start) * 1e6
    result["gain"] = gain
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up time from the startup bench's waveforms")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--file", default="startup.txt")
    parser.add_argument("--input", type=float, default=3e-3, help="the input difference, V")
    parser.add_argument("--tail", type=float, default=0.5e-6, help="the final window, s")
    parser.add_argument("--stop", type=float, required=True, help="the deck's stop time, s: the record must end there")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder (give DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        found = figures(Path(args.folder) / args.file, args.input, args.tail, args.stop)
    except (waves.WaveError, SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
