"""The shift bench: trimmed at one end of the supply range, reading +-3 mV at the other.

A command bench of sign-off, one run per supply (1.11 or 1.29 V) and mismatch sample. It runs
benches/shift.sp through kamsa.trim's Setup (sign-off's header and netlist, or outside sign-off the
schematics in circuits/), so that a deck that stops with "timestep too small" is run again once with
chgtol = 1e-16, and then judges the reads with kamsa.path_post from 6.3 us (after the supply's move) to
8.5 us, at least 40 of them. It prints fails, errors, late, reads, t_dec_ns, t_cal_us and code; a failed
simulation or an unreadable waveform exits non-zero.

    python -m kamsa.shift [--corner tt] [--vdd 1.11] [--seed N] [--out DIR]     (outside sign-off)
"""

import argparse
import os
import sys

from kamsa import path_post, spice, trim, waves

START, STOP, READS = 6.3e-6, 8.5e-6, 40


def bench(setup):
    found = setup.run(setup.deck("shift.sp"))
    if "code" not in found:
        raise trim.BenchError("the shift deck printed no code")
    figures = path_post.figures(setup.folder / "shift.txt", STOP, READS, start=START)
    for name in ("fails", "errors", "late", "reads", "t_dec_ns", "t_cal_us"):
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"code = {int(round(found['code'][-1]))}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the shift bench")
    parser.add_argument("--corner", default="tt", help="outside sign-off: the corner")
    parser.add_argument("--vdd", type=float, default=1.11, help="outside sign-off: the supply of the trim")
    parser.add_argument("--seed", type=int, help="outside sign-off: a mismatch sample")
    parser.add_argument("--out", help="outside sign-off: the run folder")
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_DIR"):
            setup = trim.Setup.from_signoff()
        else:
            folder = args.out or spice.ROOT / "build" / "sim" / (f"shift-{args.corner}-{args.vdd:g}V" + (f"-s{args.seed}" if args.seed else ""))
            setup = trim.Setup.standalone(args.corner, args.seed, folder, args.vdd)
        return bench(setup)
    except (trim.BenchError, spice.SimError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
