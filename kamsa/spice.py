"""Runs a KAMSA deck in ngspice at one corner of the kit, outside sign-off.

A deck is a plain ngspice deck with a title line and no device models: it reads the supply from
{vdd}, names project files as $ROOT/..., and prints figures as "name = number". This module puts the
kit's model libraries for a corner, the temperature, the supply and (for a mismatch sample) a seed in
front of it, runs ngspice with one thread in a folder of its own, and returns the printed figures.

    python -m kamsa.spice DECK [--corner tt] [--vdd V] [--temp C] [--seed N] [--out DIR] [--param k=v]

The corners are read from signoff/kamsa.limits.toml, so that `make sim` and sign-off agree; a process
name (tt, ss, ff, sf, fs) may stand in for a corner, with typical passives.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kamsa.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimError(RuntimeError):
    """ngspice failed, or printed an error: the run's figures are worthless."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return Path(root)


def corners():
    """{name: dict(process, vdd, temp, res, cap, hbt)} from the locked limits."""
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                                "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ")}
    if not found:
        raise SimError(f"{LIMITS} names no corner")
    return found


def corner(name, vdd=None, temp=None):
    """One corner by name (or a bare process with typical passives), with vdd and temp overridden."""
    known = corners()
    if name in known:
        chosen = dict(known[name])
    elif name in PROCESSES:
        chosen = {"process": name, "vdd": 1.2, "temp": 27.0, "res": "typ", "cap": "typ", "hbt": "typ"}
    else:
        raise SimError(f"no corner {name!r}: there are {', '.join(known)} and the processes {', '.join(PROCESSES)}")
    if vdd is not None:
        chosen["vdd"] = float(vdd)
    if temp is not None:
        chosen["temp"] = float(temp)
    chosen["name"] = name
    return chosen


def header(where, seed=None):
    """Model libraries, seed, temperature and supply for a corner; a seed selects the mismatch sections."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    p = where["process"]
    sections = {"MOSlv": f"mos_{p}{end}", "MOShv": f"mos_{p}{end}", "RES": f"res_{where['res']}{end}",
                "CAP": f"cap_{where['cap']}{end}", "HBT": f"hbt_{where['hbt']}{end}",
                "DIO": f"dio_{p if p in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {where['temp']:g}", f".param vdd={where['vdd']:g}"]
    return "\n".join(lines) + "\n"


def stdcells():
    return pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def spiceinit(folder):
    """The start-up file: the kit's compiled models and one thread."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(text, base=None, seen=()):
    """The deck with $ROOT filled in, and the project's own included files read in (recursively), so
    that $ROOT inside them is filled in too, as sign-off does with a deck's includes. A relative path
    counts from the folder of the file that names it (base)."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    out = []
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        path = Path(match[1]) if match else None
        if path is not None and not path.is_absolute() and base is not None:
            path = (Path(base) / path).resolve()
        if path is not None and path.is_absolute() and ROOT in path.parents and path.is_file():
            if path in seen:
                raise SimError(f"{path} includes itself")
            out.append(expand(path.read_text(), path.parent, (*seen, path)))
        else:
            out.append(line)
    return "\n".join(out)


def deck_text(deck, where, seed=None, params=()):
    """Title, header, the deck's body and any extra parameters, as one text."""
    lines = expand(Path(deck).read_text(), Path(deck).resolve().parent).split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    extra = "".join(f".param {key}={value}\n" for key, value in params)
    cells = f".include {stdcells()}\n" if re.search(r"(?im)^x\S*\s.*\bsg13g2_\w+", body) else ""
    return f"{title}\n{header(where, seed)}{cells}{body}\n{extra}.end\n"


# What an ngspice log may not hold, in four kinds. Each rule names a kind and a line of ngspice's own
# wording, as ngspice 45 prints it (tests/test_spice_log.py runs a small deck that shows each one). A
# line that matches any rule makes the run worthless.
LOG_RULES = (
    ("failed measure", re.compile(r"^\s*error:\s*measure\b", re.I)),      # "Error: measure y when(WHEN) : out of interval"
    ("error", re.compile(r"^\s*error\b", re.I)),                         # "Error: ...", "ERROR: fatal ...", "Error on line"
    ("error", re.compile(r"simulation interrupted|no simulations run|simulation\(s\) aborted", re.I)),
    ("error", re.compile(r"timestep too small", re.I)),
    ("error", re.compile(r"no such command|unimplemented dot command|unknown subckt", re.I)),
    ("error", re.compile(r"could not find|can't find|cannot open|unable to open|cannot compute", re.I)),
    ("error", re.compile(r"^\s*too (few|many) parameters", re.I)),
    ("ignored", re.compile(r"\bignored\b", re.I)),                       # a model parameter or a line dropped
    ("undefined", re.compile(r"undefined parameter|is not available or has zero length", re.I)),
    ("failed measure", re.compile(r"^\s*meas\S*\s.*\bfailed!?\s*$", re.I)),
)


def log_faults(text):
    """[(kind, line)] of every line of an ngspice log that one of LOG_RULES finds, in order."""
    found = []
    for line in text.split("\n"):
        for kind, rule in LOG_RULES:
            if rule.search(line):
                found.append((kind, line.strip()))
                break
    return found


def check_log(text, expected=(), returncode=0, name="ngspice"):
    """The figures of a log that holds no fault and every expected figure; else SimError.

    Faults are any error, any line that ngspice ignored, any undefined parameter or vector, any failed
    measure (LOG_RULES), a non-zero exit code, and an expected figure ("name = number") that the log
    does not print, or prints as nan.
    """
    faults = [f"{kind}: {line}" for kind, line in log_faults(text)]
    if returncode != 0:
        faults.insert(0, f"exit code {returncode}")
    found = figures(text)
    for key in expected:
        values = found.get(key.lower())
        if not values:
            faults.append(f"missing figure: {key}")
        elif any(math.isnan(value) for value in values):
            faults.append(f"figure {key} is nan")
    if faults:
        raise SimError(f"{name}: " + "; ".join(faults[:4]) + (f"; and {len(faults) - 4} more" if len(faults) > 4 else ""))
    return found


VALUE = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|inf|-inf)\b", re.M)


def figures(text):
    """{name: [values]} of the lines 'name = number' in a log, in order."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def run(deck, where, out, seed=None, params=(), timeout=1800, expected=()):
    """Run a deck at a corner in the folder out; returns the log's text.

    Raises SimError on any fault of the log (check_log), and when an expected figure is missing."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spiceinit(out)
    path = out / (Path(deck).stem + ".sp")
    path.write_text(deck_text(deck, where, seed, params))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=out, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice took more than {timeout} s on {path}") from error
    text = done.stdout + done.stderr
    (out / "run.log").write_text(text)
    check_log(text, expected, done.returncode, f"ngspice on {path}")
    return text


def default_folder(deck, name, where, seed=None):
    """The run folder's name under build/sim/ when none is given: deck, corner, supply, temperature, seed."""
    return f"{Path(deck).stem}-{name}-{where['vdd']:g}V-{where['temp']:g}C" + (f"-s{seed}" if seed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    where = corner(args.corner, args.vdd, args.temp)
    params = [tuple(item.split("=", 1)) for item in args.param]
    out = args.out or ROOT / "build" / "sim" / default_folder(args.deck, args.corner, where, args.seed)
    try:
        text = run(args.deck, where, out, args.seed, params)
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# {Path(args.deck).name} at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C"
          + (f", mismatch seed {args.seed}" if args.seed else "") + f"; log in {out}/run.log")
    for name, values in figures(text).items():
        shown = ", ".join(f"{value:.6g}" for value in values)
        print(f"{name} = {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
