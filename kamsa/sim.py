"""`make sim`: the whole path (benches/path.sp) at one corner, with its figures and a verdict.

    python -m kamsa.sim [--corner tt] [--vdd V] [--temp C] [--seed N]
    python -m kamsa.sim --bench offset [--corner tt] [--seed N]

With --bench offset (`make offset`) it runs the offset bench (kamsa.trim offset) on one mismatch sample
at the corner's own supply and temperature, and prints the input-referred offset before the trim and
after it (worst of the three common modes), with the trim code, the offset row's limit and a verdict.

Runs the path deck through kamsa.spice (the schematics in circuits/, the FSM under Verilator through
d_cosim), then judges its reads with kamsa.path_post. Each figure of the path rows (fails, errors,
t_dec_ns, t_cal_us, idd_ua) is printed with its meaning, its limit from signoff/kamsa.limits.toml and a
verdict, then the trim code that calibration chose and a last verdict line. Without --seed the devices
have no mismatch, so the code is 0 or near it; a seed draws one mismatch sample, which the trim cancels.
The run folder is build/sim/path-CORNER-VDD-TEMP[-sSEED]/. A supply or temperature outside the
specification's range (1.08 to 1.32 V, -40 to 105 C) is refused at once. A failed simulation or an
unreadable waveform exits non-zero; a figure beyond its limit exits 3.
"""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

from kamsa import path_post, spice, waves

VDD_RANGE = (1.08, 1.32)          # V, the specification's supply range
TEMP_RANGE = (-40.0, 105.0)       # C, the specification's temperature range

# the path bench's figures, with the rows of the specification that judge them
ROWS = {"fails": "function", "errors": "decide", "t_dec_ns": "t_decide", "t_cal_us": "t_cal", "idd_ua": "idd"}


def locked_rows():
    """{name: row} of the rows in the locked limits file."""
    table = tomllib.loads((spice.ROOT / "signoff" / "kamsa.limits.toml").read_text())
    return {row["name"]: row for row in table.get("spec", [])}


def limits():
    """{figure: (about, unit, min, max)} of the path rows in the locked limits file."""
    rows = locked_rows()
    found = {}
    for figure, name in ROWS.items():
        if name not in rows:
            raise spice.SimError(f"signoff/kamsa.limits.toml has no row {name}")
        row = rows[name]
        found[figure] = (row.get("about", name), row.get("unit", ""), row.get("min"), row.get("max"))
    return found


def check_range(vdd, temp):
    """None, or the one-line reason why a supply or temperature is refused."""
    if vdd is not None and not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        return f"VDD = {vdd:g} V is outside the specification's range, {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V"
    if temp is not None and not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        return f"T = {temp:g} C is outside the specification's range, {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C"
    return None


def verdict(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def offset_limit():
    rows = locked_rows()
    if "offset" not in rows:
        raise spice.SimError("signoff/kamsa.limits.toml has no row offset")
    return rows["offset"]["max"]


def offset_main(args):
    """make offset: the offset before and after the trim, on one sample."""
    if args.vdd is not None or args.temp is not None:
        print("error: make offset runs at the corner's own supply and temperature: give CORNER, not VDD or T",
              file=sys.stderr)
        return 2
    try:
        where = spice.corner(args.corner)
        limit = offset_limit()
    except spice.SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out = spice.ROOT / "build" / "sim" / (f"offset-{args.corner}" + (f"-s{args.seed}" if args.seed else ""))
    print(f"# offset at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C, "
          + (f"mismatch sample of seed {args.seed}" if args.seed else "no mismatch (give SEED=N for a sample)")
          + "; schematic netlists (circuits/), FSM under Verilator; several minutes")
    command = [sys.executable, "-m", "kamsa.trim", "offset", "--corner", args.corner, "--out", str(out)]
    if args.seed:
        command += ["--seed", str(args.seed)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT)
    (out / "offset.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "offset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"error: the offset bench failed (exit {done.returncode}); see {out}/offset.log", file=sys.stderr)
        return 1
    found = {key: values[-1] for key, values in spice.figures(done.stdout).items()}
    missing = [key for key in ("vos_raw_mv", "vos_cal_mv") if key not in found]
    if missing:
        print(f"error: the offset bench printed no {', '.join(missing)}; see {out}/offset.log", file=sys.stderr)
        return 1
    print(f"vos_raw_mv = {found['vos_raw_mv']:.4g}  # offset before the trim, input-referred, code 0 held, at CM "
          "0.15 V, trip point approached from below only (reported; no limit)")
    ok = found["vos_cal_mv"] <= limit
    print(f"vos_cal_mv = {found['vos_cal_mv']:.4g}  # offset after the trim, worst of CM 0, 0.175 and 0.35 V and "
          f"of the trip points approached from below and from above; at most {limit:g} mV: "
          + ("met" if ok else "NOT MET"))
    for key, value in found.items():
        if key.startswith("code"):
            print(f"{key} = {value:g}  # the trim code that calibration chose")
    print(f"# run folder: {out}")
    print(("verdict: offset row met" if ok else "verdict: offset row NOT MET")
          + f" at {args.corner} on this sample (one run of the schematic; not a sign-off)")
    return 0 if ok else 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole KAMSA path at one corner")
    parser.add_argument("--bench", choices=("path", "offset"), default="path")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    refused = check_range(args.vdd, args.temp)
    if args.seed is not None and args.seed < 1:
        refused = f"SEED = {args.seed} must be a positive integer (a seed selects one mismatch sample)"
    if refused:
        print(f"error: {refused}", file=sys.stderr)
        return 2
    if args.bench == "offset":
        return offset_main(args)
    try:
        where = spice.corner(args.corner, args.vdd, args.temp)
        rows = limits()
    except spice.SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    name = f"path-{args.corner}-{where['vdd']:g}V-{where['temp']:g}C" + (f"-s{args.seed}" if args.seed else "")
    out = spice.ROOT / "build" / "sim" / name
    print(f"# path at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C, res {where['res']}, "
          f"cap {where['cap']}" + (f", mismatch sample of seed {args.seed}" if args.seed else ", no mismatch")
          + "; schematic netlists (circuits/), FSM under Verilator; about 3 minutes")
    try:
        log = spice.run(spice.ROOT / "benches" / "path.sp", where, out, args.seed)
        found = path_post.figures(Path(out) / "path.txt", 9.8e-6, 40)
    except (spice.SimError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    printed = {key: values[-1] for key, values in spice.figures(log).items()}
    for key in ("idd_ua", "code", "sat_flag"):
        if key not in printed:
            print(f"error: the deck printed no {key}; see {out}/run.log", file=sys.stderr)
            return 1
    found.update(idd_ua=printed["idd_ua"], code=int(printed["code"]), sat=int(printed["sat_flag"]))
    failed = []
    for key, (about, unit, low, high) in rows.items():
        value = found[key]
        bound = " and ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                                f"at most {high:g}" if high is not None else "") if part)
        ok = verdict(value, low, high)
        if not ok:
            failed.append(key)
        shown = f"{value:.4g}" if isinstance(value, float) else f"{value}"
        print(f"{key} = {shown}  # {about}; {bound} {unit}: {'met' if ok else 'NOT MET'}")
    print(f"code = {found['code']}  # the trim code that calibration chose, -31 to 31 (an LSB is about 0.26 mV at typical, input-referred)")
    print(f"sat = {found['sat']}  # 1 when the code ended at +-31: an offset beyond the trim's range")
    print(f"late = {found['late']}  # reads whose DOUT came later than the limit")
    print(f"reads = {found['reads']}  # reads taken after DONE")
    print(f"after_large_fails = {found['after_large_fails']}  # of the {found['after_large_reads']} reads at +-3 mV "
          "right after a read of +-50 or +-350 mV of the other sign, those wrong or late (counted in fails too)")
    print(f"# run folder: {out}")
    if failed:
        print(f"verdict: NOT MET ({', '.join(failed)}) at {args.corner}, {where['vdd']:g} V, {where['temp']:g} C "
              "(one run of the schematic; not a sign-off)")
        return 3
    print(f"verdict: every path row met at {args.corner}, {where['vdd']:g} V, {where['temp']:g} C "
          "(one run of the schematic; not a sign-off: signoff run signoff/kamsa.toml is)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
