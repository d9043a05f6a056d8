"""Crossings: each block's shortest bench once at the corners between and beyond sign-off's three.

Sign-off runs tt, slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives).
The crossings pair the other ends: slow devices hot, fast devices cold, fast devices on the low supply
hot, the skewed processes (sf, fs) at both ends of temperature, and typical devices with the worst-
and best-case passives. Each block runs its shortest bench there and is held to its budget:

    latch    benches/latch.sp      errors = 0, t_dec_ns <= 3, t_kick_ns <= 20
    trimdac  benches/dac.sp        |dnl_carry_lsb| <= 0.25, leak_na <= 0.1 x lsb_na
    calsw    benches/calsw.sp      t_settle_ns <= 48 (the bitlines' hold before a strobe)
    preamp   benches/headroom.sp   pair_vsd_mv >= 130, tail_vsd_mv >= 130 (DR4)
             benches/cmfb.sp       pm_deg >= 45
    bias     benches/startup.sp    t_settle_us <= 2 (kamsa/settle.py on its waveforms)

    python -m kamsa.crossings [--only latch,calsw] [--corners ss_hot,...] [--jobs 2] [--out build/crossings]

It writes OUT/crossings.csv (corner, block, bench, figure, value, budget, met) and prints one line a
figure. A run that fails, or a figure that is missing, stops the command (exit 1); a figure that misses
its budget is printed as MISSED and the command exits 3 once every run is done.
"""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kamsa import settle, spice, waves

CORNERS = {
    "ss_hot": {"process": "ss", "vdd": 1.08, "temp": 105.0, "res": "typ", "cap": "typ"},
    "ff_cold": {"process": "ff", "vdd": 1.32, "temp": -40.0, "res": "typ", "cap": "typ"},
    "ff_lowv_hot": {"process": "ff", "vdd": 1.08, "temp": 105.0, "res": "typ", "cap": "typ"},
    "sf_cold": {"process": "sf", "vdd": 1.2, "temp": -40.0, "res": "typ", "cap": "typ"},
    "sf_hot": {"process": "sf", "vdd": 1.2, "temp": 105.0, "res": "typ", "cap": "typ"},
    "fs_cold": {"process": "fs", "vdd": 1.2, "temp": -40.0, "res": "typ", "cap": "typ"},
    "fs_hot": {"process": "fs", "vdd": 1.2, "temp": 105.0, "res": "typ", "cap": "typ"},
    "tt_wcs": {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "wcs", "cap": "wcs"},
    "tt_bcs": {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "bcs", "cap": "bcs"},
}

STARTUP_STOP = 5e-6
STARTUP_INPUT = 3e-3


def at_most(limit):
    return lambda value, figs: (value <= limit, f"<= {limit:g}")


def at_least(limit):
    return lambda value, figs: (value >= limit, f">= {limit:g}")


def magnitude_at_most(limit):
    return lambda value, figs: (abs(value) <= limit, f"|x| <= {limit:g}")


def equal_to(target):
    return lambda value, figs: (value == target, f"= {target:g}")


def leak_budget(value, figs):
    lsb = figs["lsb_na"]
    return value <= 0.1 * lsb, f"<= 0.1 LSB ({0.1 * lsb:.3g})"


# block, deck, {figure: budget}
BENCHES = (
    ("latch", "latch.sp", {"errors": equal_to(0), "t_dec_ns": at_most(3.0), "t_kick_ns": at_most(20.0),
                           "kick_mv": None, "idd_ua": None}),
    ("trimdac", "dac.sp", {"dnl_carry_lsb": magnitude_at_most(0.25), "leak_na": leak_budget,
                           "lsb_na": None, "max_step_err_lsb": None}),
    ("calsw", "calsw.sp", {"t_settle_ns": at_most(48.0), "leak_na": None, "ron_kohm": None, "dq_mv": None}),
    ("preamp", "headroom.sp", {"pair_vsd_mv": at_least(130.0), "tail_vsd_mv": at_least(130.0)}),
    ("preamp", "cmfb.sp", {"pm_deg": at_least(45.0), "ugf_mhz": None}),
    ("bias", "startup.sp", {"t_settle_us": at_most(2.0)}),
)


def where_of(name):
    chosen = dict(CORNERS[name], hbt="typ", name=name)
    return chosen


def last_values(figs, names):
    found = {}
    for name in names:
        values = figs.get(name.lower())
        if not values:
            raise spice.SimError(f"the bench printed no {name}")
        if not math.isfinite(values[-1]):
            raise spice.SimError(f"{name} = {values[-1]}")
        found[name] = values[-1]
    return found


def run_one(corner, block, deck, budgets, out):
    where = where_of(corner)
    folder = Path(out) / corner / Path(deck).stem
    names = [name for name in budgets if name != "t_settle_us"]
    text = spice.run(spice.ROOT / "benches" / deck, where, folder, expected=names)
    figs = last_values(spice.figures(text), names)
    if deck == "startup.sp":
        figs.update(settle.figures(folder / "startup.txt", STARTUP_INPUT, 0.5e-6, STARTUP_STOP))
    rows = []
    for name, budget in budgets.items():
        value = figs[name]
        met, shown = budget(value, figs) if budget else (True, "printed")
        rows.append((corner, block, deck, name, value, shown, "met" if met else "MISSED"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--only", help="blocks, comma-separated")
    parser.add_argument("--corners", help="crossing corners, comma-separated: " + ", ".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "crossings"))
    args = parser.parse_args(argv)
    blocks = set(args.only.split(",")) if args.only else None
    corners = args.corners.split(",") if args.corners else list(CORNERS)
    unknown = [name for name in corners if name not in CORNERS]
    if unknown:
        print(f"error: no crossing corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    tasks = [(corner, block, deck, budgets) for corner in corners for block, deck, budgets in BENCHES
             if blocks is None or block in blocks]
    if not tasks:
        print("error: no bench chosen", file=sys.stderr)
        return 2
    out = Path(args.out)
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = list(pool.map(lambda task: run_one(*task, out), tasks))
    except (spice.SimError, waves.WaveError, settle.SettleError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows = [row for result in results for row in result]
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "block", "bench", "figure", "value", "budget", "status"))
        for row in rows:
            writer.writerow((*row[:4], f"{row[4]:.6g}", *row[5:]))
    print("# crossings: schematic netlists; corners: " + "; ".join(
        f"{name} = {CORNERS[name]['process']}, {CORNERS[name]['vdd']:g} V, {CORNERS[name]['temp']:g} C, "
        f"res/cap {CORNERS[name]['res']}" for name in corners))
    for corner, block, deck, name, value, shown, status in rows:
        print(f"{corner:12s} {block:8s} {deck:12s} {name:18s} {value:12.5g}  {shown:22s} {status}")
    missed = [row for row in rows if row[-1] != "met"]
    print(f"missed = {len(missed)}")
    return 3 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
