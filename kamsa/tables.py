"""gm/ID tables of sg13_lv nmos and pmos from ngspice sweeps, and the StrongARM delay table.

For each device and gate length L, one ngspice run sweeps VGS (VSG for the pmos) from 0 to 1.2 V in 5 mV
steps at |VDS| = VDS0 +- 10 mV, source on the bulk, W = 10 um, and this module writes
build/tables/<corner>/<dev>_L<L>.csv with the columns

    vgs_v, id_per_w_ua_um, gm_id_per_v, gm_gds

gm is the central difference of ID over VGS, gds the difference of ID over the two VDS values. A row
whose current is below 1 pA (where the derivatives are noise) is left out.

    python -m kamsa.tables --corner tt --lengths "0.13 0.5 2"
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from kamsa import spice

W_UM = 10.0
VDS0 = 0.3          # the devices of this design mostly sit at 0.15 to 0.4 V of VDS
DVDS = 0.01
STEP = 0.005
COLUMNS = ("vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gm_gds")


def deck(kind, length_um):
    """A sweep deck for one device: two DC sweeps, written with wrdata."""
    if kind == "nmos":
        dut = f"XM d g 0 0 sg13_lv_nmos w={W_UM}u l={length_um}u"
        sources = "Vd d 0 {vds}\nVg g 0 0"
    else:
        dut = f"XM d g s s sg13_lv_pmos w={W_UM}u l={length_um}u"
        sources = "Vs s 0 1.2\nVd d 0 {1.2-vds}\nVg g 0 1.2"
    sweep = "dc Vg 0 1.2 {0}".format(STEP) if kind == "nmos" else "dc Vg 1.2 0 -{0}".format(STEP)
    return f"""* {kind} gm/ID sweep, L = {length_um} um
.param vds={VDS0}
{sources}
{dut}
.control
alterparam vds={VDS0 - DVDS}
reset
{sweep}
wrdata lo.txt i(Vd)
alterparam vds={VDS0 + DVDS}
reset
{sweep}
wrdata hi.txt i(Vd)
.endc
"""


def reduce(vgs, id_lo, id_hi):
    """Rows of the table from the two sweeps (currents as positive numbers, in A)."""
    vgs, id_lo, id_hi = map(np.asarray, (vgs, id_lo, id_hi))
    if not (vgs.shape == id_lo.shape == id_hi.shape) or vgs.size < 5:
        raise ValueError("the two sweeps differ in length or are too short")
    order = np.argsort(vgs)
    vgs, id_lo, id_hi = vgs[order], id_lo[order], id_hi[order]
    current = 0.5 * (id_lo + id_hi)
    gm = np.gradient(current, vgs)
    gds = (id_hi - id_lo) / (2 * DVDS)
    rows = []
    for v, i, g, o in zip(vgs, current, gm, gds):
        if i < 1e-12 or g <= 0 or o <= 0:
            continue
        rows.append((round(float(v), 4), i / W_UM * 1e6, g / i, g / o))
    if not rows:
        raise ValueError("no point of the sweep carries current")
    return rows


def write(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        table.writerows([f"{value:.6g}" for value in row] for row in rows)


def read(path):
    """A table as a dict of numpy columns. A missing column, an empty or garbled file raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table {path}: run make tables")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: a value is not a number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 5 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: too few rows or a short row")
    return {name: data[:, n] for n, name in enumerate(COLUMNS)}


def table_path(corner, kind, length_um):
    return spice.ROOT / "build" / "tables" / corner / f"{kind}_L{length_um:g}.csv"


def sweep(corner_name, kind, length_um):
    where = spice.corner(corner_name)
    out = spice.ROOT / "build" / "tables" / corner_name / f"run_{kind}_L{length_um:g}"
    out.mkdir(parents=True, exist_ok=True)
    source = out / "sweep.sp"
    source.write_text(deck(kind, length_um))
    spice.run(source, where, out)
    lo, hi = np.loadtxt(out / "lo.txt"), np.loadtxt(out / "hi.txt")
    vgs = lo[:, 0] if kind == "nmos" else 1.2 - lo[:, 0]
    sign = -1.0 if kind == "nmos" else 1.0   # current into the drain source's + node
    rows = reduce(vgs, sign * lo[:, 1], sign * hi[:, 1])
    write(table_path(corner_name, kind, length_um), rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables and the StrongARM delay table")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lengths", default="0.13 0.5 2")
    parser.add_argument("--no-latch", action="store_true", help="leave out the StrongARM delay table")
    args = parser.parse_args(argv)
    try:
        lengths = [float(word) for word in args.lengths.split()]
    except ValueError:
        lengths = []
    if not lengths or any(not 0.13 <= length <= 10 for length in lengths):
        print(f"error: --lengths {args.lengths!r} is not a list of lengths from 0.13 to 10 um", file=sys.stderr)
        return 2
    steps = 2 * len(lengths) + (0 if args.no_latch else 1)
    step = 0
    for kind in ("nmos", "pmos"):
        for length in lengths:
            step += 1
            print(f"[{step}/{steps}] {kind} L = {length:g} um: sweeping VGS at {args.corner} ...", flush=True)
            rows = sweep(args.corner, kind, length)
            peak = max(row[2] for row in rows)
            print(f"{kind} L = {length:g} um: {len(rows)} points, peak gm/ID {peak:.1f} /V -> {table_path(args.corner, kind, length)}",
                  flush=True)
    if not args.no_latch:
        from kamsa import latch_table
        out = spice.ROOT / "build" / "tables" / args.corner / "strongarm_delay.csv"
        print(f"[{steps}/{steps}] StrongARM delay table from the latch's block bench (the longest step, several "
              "minutes) ...", flush=True)
        latch_table.main(["--corner", args.corner, "--out", str(out)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
