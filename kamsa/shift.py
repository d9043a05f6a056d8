"""The shift bench, and the path and ripple decks with a planted offset, as command benches.

A command bench of sign-off, one run per corner, supply and mismatch sample. It runs a deck of benches/
(shift.sp unless --deck names path.sp or ripple.sp) through kamsa.trim's Setup (sign-off's header and
netlist, or outside sign-off the schematics in circuits/), so that a deck that stops with "timestep too
small" is run again with each of kamsa.trim's RETRIES in turn (steps of at most 1 ns, then trtol 1, then
also 4 ns steps, then chgtol 1e-16), and then judges the reads with kamsa.path_post.

    shift    trimmed at one end of the supply range, reading +-3 mV at the other: the reads from 6.3 us
             (after the supply's move) to 8.5 us, at least 40 of them
    path     --deck path.sp --file path.txt --stop 9.8e-6 --reads 40 (as the path bench)
    ripple   --deck ripple.sp --file ripple.txt --stop 11.35e-6 --count 112 (as the ripple bench)

A planted offset (sign-off's at = {plant_lsb = [...]}, SIGNOFF_PLANT_LSB; --plant outside it) adds the bench's
own current source IPLANT out of the column's folding node FP (kamsa.trim.Setup.plant_lines): plant_lsb DAC
units, which the calibration must undo with a code near plant_lsb. It prints fails, errors, late, reads,
t_dec_ns, t_cal_us, after_large_reads, after_large_fails
(kamsa.path_post) and code (and plant_lsb when planted); a failed simulation or an unreadable waveform
exits non-zero.

    python -m kamsa.shift [--corner tt] [--vdd 1.11] [--seed N] [--plant N] [--out DIR]     (outside sign-off)
"""

import argparse
import os
import sys

from kamsa import path_post, spice, trim, waves

START, STOP, READS = 6.3e-6, 8.5e-6, 40


def bench(setup, deck="shift.sp", file="shift.txt", start=START, stop=STOP, reads=READS, count=None):
    found = setup.run(setup.deck(deck, lines=setup.plant_lines()))
    if "code" not in found:
        raise trim.BenchError(f"the {deck} deck printed no code")
    figures = path_post.figures(setup.folder / file, stop, reads, count=count, start=start)
    if setup.plant:
        print(f"plant_lsb = {setup.plant:g}")
    for name in ("fails", "errors", "late", "reads", "t_dec_ns", "t_cal_us", "after_large_reads", "after_large_fails"):
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"code = {int(round(found['code'][-1]))}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the shift bench, and path or ripple with a planted offset")
    parser.add_argument("--deck", default="shift.sp", choices=("shift.sp", "path.sp", "ripple.sp"))
    parser.add_argument("--file", help="the deck's waveform file (default: the deck's name, .txt)")
    parser.add_argument("--start", type=float, help="judge no read before this time, s (shift: 6.3e-6)")
    parser.add_argument("--stop", type=float, help="reads are judged up to this time, s (shift: 8.5e-6)")
    parser.add_argument("--reads", type=int, default=READS, help="fewer judged reads are errors")
    parser.add_argument("--count", type=int, help="judge exactly this many reads after done")
    parser.add_argument("--corner", default="tt", help="outside sign-off: the corner")
    parser.add_argument("--vdd", type=float, default=1.11, help="outside sign-off: the supply of the trim")
    parser.add_argument("--seed", type=int, help="outside sign-off: a mismatch sample")
    parser.add_argument("--plant", default="0", help="outside sign-off: a planted offset, DAC units")
    parser.add_argument("--out", help="outside sign-off: the run folder")
    args = parser.parse_args(argv)
    shifted = args.deck == "shift.sp"
    start = args.start if args.start is not None else (START if shifted else 0.0)
    stop = args.stop if args.stop is not None else (STOP if shifted else None)
    if stop is None:
        print("error: --stop is needed with a deck other than shift.sp", file=sys.stderr)
        return 2
    try:
        if os.environ.get("SIGNOFF_DIR"):
            setup = trim.Setup.from_signoff()
        else:
            stem = args.deck.removesuffix(".sp")
            folder = args.out or spice.ROOT / "build" / "sim" / (f"{stem}-{args.corner}-{args.vdd:g}V" + (f"-s{args.seed}" if args.seed else ""))
            setup = trim.Setup.standalone(args.corner, args.seed, folder, args.vdd, trim.planted(args.plant))
        return bench(setup, args.deck, args.file or args.deck.replace(".sp", ".txt"), start, stop, args.reads, args.count)
    except (trim.BenchError, spice.SimError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
