"""Figures of the path and ripple benches, from the waveforms that their decks write.

The deck writes FILE (path.txt or ripple.txt) in its run folder with the columns v(vdd), v(strobe),
v(dout), v(done), v(rst_n) and vin (BL - BLREF at the sources). Each read is judged by kamsa.reads over
its whole hold: from 3 ns after its STROBE edge to 1 ns before the next one (the last read: to 49 ns after
its edge, which the waveform must reach). This script prints

    t_cal_us   RST_N's rise (50 % of VDD) to DONE's rise, us (no value when done never rose)
    reads      reads judged: every STROBE edge after DONE rose (and after --start), up to --stop, or
               exactly --count of them (with --count, a read counts only when the file holds its whole
               hold, to 49 ns after its edge)
    errors     reads with DOUT on the wrong side of VDD/2 anywhere in their hold (kamsa.reads), and every
               read missing from the ones expected (`--reads` or `--count`): all of them when DONE never
               rose
    late       reads that reached their level more than 3 ns after the edge, or that left DOUT where it was
               at a change of sign (DR8)
    t_dec_ns   worst decision time of the reads, STROBE pin to DOUT, ns
    fails      reads wrong or late (a read that is both counted once), + the missing reads, + 1 when
               calibration did not finish
    after_large_reads   the judged reads that follow a large read (|BL - BLREF| above LARGE_V, 10 mV, at
               its edge; the benches' recovery sections, benches/gen_stim.py), and after_large_fails
               those of them that are wrong or late: a part of the reads above, printed apart

    python -m kamsa.path_post [DIR] [--file path.txt] [--stop 8.0e-6] [--reads 40] [--count N] [--start T]

DIR defaults to $SIGNOFF_DIR, the run folder that sign-off gives a bench's post script. A missing or
unreadable file is an error (exit 1), never a pass; so is a waveform that ends before the last judged
read's hold does.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kamsa import reads, waves

LARGE_V = 10e-3      # a read of more than this difference is a large one (the benches' are 50 and 350 mV)


def calibration(path, data):
    """(RST_N's release, DONE's rises after it) in s, from a run's columns time, v(vdd), v(rst_n) and
    v(done); a run whose VDD or RST_N never came up raises WaveError."""
    time, supply = data["time"], data["v(vdd)"]
    # While VDD is still low, the kit cells' outputs follow it up and down: edges count from the time
    # at which VDD first reaches 80 % of the lowest supply of the run's second half. (Not of its final
    # value: in the shift bench the supply moves from 1.11 to 1.29 V after calibration, and 80 % of
    # 1.29 V comes after RST_N's release at 90 % of 1.11 V.)
    held = supply[time >= time[-1] / 2].min()
    powered = waves.crossings(time, supply - 0.8 * held, 0.0, rising=True)
    if held <= 0 or powered.size == 0:
        raise waves.WaveError(f"{path}: VDD never reached 80 % of the supply that it holds")
    released = waves.crossings(time, data["v(rst_n)"] - supply / 2, 0.0, rising=True)
    released = released[released >= powered[0]]
    if released.size == 0:
        raise waves.WaveError(f"{path}: RST_N never rose after VDD came up")
    done = waves.crossings(time, data["v(done)"] - supply / 2, 0.0, rising=True)
    return released[0], done[done > released[0]]


def figures(path, stop, least_reads, count=None, start=0.0):
    data = waves.read(path, "v(vdd)", "v(strobe)", "v(dout)", "v(done)", "v(rst_n)", "vin")
    time, supply = data["time"], data["v(vdd)"]
    if time[-1] < stop:
        raise waves.WaveError(f"{path}: the run ends at {time[-1] * 1e6:.4g} us, before the reads end at {stop * 1e6:.4g} us")
    released, done = calibration(path, data)
    expected = count if count is not None else least_reads
    found = {}
    if done.size == 0:
        # calibration did not finish: one failure for it, and every expected read is missing, so wrong
        found.update(t_cal_us=math.nan, reads=0, errors=expected, late=0, t_dec_ns=math.nan, fails=expected + 1,
                     after_large_reads=0, after_large_fails=0)
        return found
    found["t_cal_us"] = (done[0] - released) * 1e6
    first = max(done[0], start)
    if count is not None:
        # exactly `count` reads after done: the window ends half a period after the count-th edge (or
        # after the last edge whose whole hold the file holds, when fewer came: the missing ones count as
        # wrong below)
        edges = waves.crossings(time, data["v(strobe)"] - supply / 2, 0.0, rising=True)
        edges = edges[(edges > first) & (edges + reads.LAST_S <= time[-1])]
        if edges.size == 0:
            found.update(reads=0, errors=count, late=0, t_dec_ns=math.nan, fails=count, after_large_reads=0,
                         after_large_fails=0)
            return found
        stop = min(stop, float(edges[min(count, edges.size) - 1]) + 25e-9)
    judged = reads.check(time, data["v(strobe)"], data["v(dout)"], data["vin"], supply, first, stop)
    missing = max(expected - judged.reads, 0)
    found.update(reads=judged.reads, errors=judged.errors + missing, late=judged.late, t_dec_ns=judged.t_dec_ns)
    found["fails"] = judged.fails + missing          # a read both wrong and late counts once
    found.update(after_large(time, data["vin"], judged))
    return found


def after_large(time, vin, judged):
    """{after_large_reads, after_large_fails}: the judged reads whose read before (the judged edge before
    them) had |vin| above LARGE_V at its edge, and those of them that are wrong or late."""
    edges = list(judged.edges)
    if not edges:
        return {"after_large_reads": 0, "after_large_fails": 0}
    sizes = np.abs(waves.at(time, vin, edges))
    failed = set(judged.wrong_at) | set(judged.late_at)
    followers = [edges[n] for n in range(1, len(edges)) if sizes[n - 1] > LARGE_V]
    return {"after_large_reads": len(followers), "after_large_fails": sum(edge in failed for edge in followers)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the path and ripple benches")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--file", default="path.txt")
    parser.add_argument("--stop", type=float, default=8.0e-6, help="reads are judged up to this time, s")
    parser.add_argument("--reads", type=int, default=40, help="fewer judged reads than this is a failure")
    parser.add_argument("--count", type=int, help="judge exactly this many reads after done (fewer is a failure)")
    parser.add_argument("--start", type=float, default=0.0, help="judge no read before this time, s")
    args = parser.parse_args(argv)
    if not args.folder:
        print("error: no run folder (give DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        found = figures(Path(args.folder) / args.file, args.stop, args.reads, args.count, args.start)
    except waves.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("fails", "errors", "late", "reads", "t_dec_ns", "t_cal_us", "after_large_reads", "after_large_fails"):
        value = found[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
