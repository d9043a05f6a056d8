"""`make sim`: the whole path (benches/path.sp) at one corner, with its figures.

    python -m kamsa.sim [--corner tt] [--vdd V] [--temp C] [--seed N]

Runs the path deck through kamsa.spice (the schematics in circuits/, the FSM under Verilator through
d_cosim), then judges its reads with kamsa.path_post, and prints the figures that the path rows name:
fails, errors, t_dec_ns, t_cal_us, idd_ua and code, with late and reads. The run folder is
build/sim/path-CORNER-VDD-TEMP[-sSEED]/. A failed simulation or an unreadable waveform exits non-zero.
"""

import argparse
import sys
from pathlib import Path

from kamsa import path_post, spice, waves


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole KAMSA path at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    try:
        where = spice.corner(args.corner, args.vdd, args.temp)
    except spice.SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    name = f"path-{args.corner}-{where['vdd']:g}V-{where['temp']:g}C" + (f"-s{args.seed}" if args.seed else "")
    out = spice.ROOT / "build" / "sim" / name
    print(f"# path at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C, res {where['res']}, "
          f"cap {where['cap']}" + (f", mismatch seed {args.seed}" if args.seed else ", no mismatch")
          + "; schematic netlists (circuits/), FSM under Verilator")
    try:
        log = spice.run(spice.ROOT / "benches" / "path.sp", where, out, args.seed)
        found = path_post.figures(Path(out) / "path.txt", 8.0e-6, 40)
    except (spice.SimError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    printed = {name: values[-1] for name, values in spice.figures(log).items()}
    for key in ("idd_ua", "code", "sat_flag"):
        if key not in printed:
            print(f"error: the deck printed no {key}; see {out}/run.log", file=sys.stderr)
            return 1
    found.update(idd_ua=printed["idd_ua"], code=int(printed["code"]), sat=int(printed["sat_flag"]))
    for key in ("fails", "errors", "late", "reads", "t_dec_ns", "t_cal_us", "idd_ua", "code", "sat"):
        value = found[key]
        print(f"{key} = {value:.5g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"# run folder: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
