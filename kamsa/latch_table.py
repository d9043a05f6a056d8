"""StrongARM delay table: decision time of kamsa_latch against input difference and supply, at one corner.

Runs the block bench benches/latch.sp through kamsa.spice at input differences of 1, 3, 10, 30 and
100 mV and supplies of 1.08, 1.2 and 1.32 V (the corner's process, temperature and passives; the input
common mode is the bench's default, vdd - 0.15 V), and writes a CSV with the columns vdd_v, vid_mv,
t_dec_ns. t_dec_ns is the bench's worst delay from the STROBE pin (50 %) to Q (50 %) over its counted
strobes, whose input difference alternates sign, so every strobe must toggle Q.

    python -m kamsa.latch_table --corner tt --out build/tables/strongarm_delay.csv [--jobs 2]

A run that fails, a figure that is missing, repeated or not a finite number, and a run in which any
strobe failed to toggle Q in time (errors > 0) all stop the table with TableError: no row is guessed.
"""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kamsa import spice

BENCH = spice.ROOT / "benches" / "latch.sp"
VIDS_MV = (1, 3, 10, 30, 100)
VDDS_V = (1.08, 1.2, 1.32)
COLUMNS = ("vdd_v", "vid_mv", "t_dec_ns")


class TableError(RuntimeError):
    """A run, a figure or a table file that cannot give a trustworthy row."""


def one_figure(found, name):
    """The single finite value of a figure in {name: [values]}; anything else raises TableError."""
    values = found.get(name)
    if not values:
        raise TableError(f"the bench printed no {name}")
    if len(values) != 1:
        raise TableError(f"the bench printed {name} {len(values)} times: {values}")
    value = values[0]
    if not math.isfinite(value):
        raise TableError(f"{name} = {value} is not a finite number")
    return value


def decision_time(text):
    """t_dec_ns from a latch bench log, refusing a log with errors, or with a missing or bad figure."""
    found = spice.figures(text)
    errors = one_figure(found, "errors")
    if errors != 0:
        raise TableError(f"{errors:g} strobes did not toggle Q within 3 ns: no decision time for this point")
    t_dec = one_figure(found, "t_dec_ns")
    if t_dec <= 0:
        raise TableError(f"t_dec_ns = {t_dec} is not a delay")
    return t_dec


def run_point(corner_name, vdd, vid_mv, out_dir, runner=None):
    """One bench run at (vdd, vid); returns (vdd_v, vid_mv, t_dec_ns)."""
    where = spice.corner(corner_name, vdd=vdd)
    folder = Path(out_dir) / f"latch-{corner_name}-{vdd:g}V-{vid_mv:g}mV"
    runner = runner or spice.run
    try:
        text = runner(BENCH, where, folder, None, [("vid", f"{vid_mv:g}m")])
    except spice.SimError as error:
        raise TableError(f"run at {vdd:g} V, {vid_mv:g} mV failed: {error}") from error
    try:
        return (float(vdd), float(vid_mv), decision_time(text))
    except TableError as error:
        raise TableError(f"run at {vdd:g} V, {vid_mv:g} mV ({folder}/run.log): {error}") from error


def sweep(corner_name, out_dir, vdds=VDDS_V, vids=VIDS_MV, jobs=2, runner=None):
    """Rows (vdd_v, vid_mv, t_dec_ns) over the grid, in the grid's order (supply, then input)."""
    points = [(vdd, vid) for vdd in vdds for vid in vids]
    if not points:
        raise TableError("empty grid")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda point: run_point(corner_name, point[0], point[1], out_dir, runner), points))


def write_csv(rows, path):
    """Write the rows under the header vdd_v,vid_mv,t_dec_ns; the rows are checked first."""
    checked = [check_row(row, number) for number, row in enumerate(rows, start=1)]
    if not checked:
        raise TableError("no rows to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for vdd, vid, t_dec in checked:
            writer.writerow((f"{vdd:g}", f"{vid:g}", f"{t_dec:.4f}"))
    return path


def read_csv(path):
    """Rows of a table written by write_csv; a wrong header, a short or garbled row raises TableError."""
    with Path(path).open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(cell.strip() for cell in lines[0]) != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(cells)} cells, not {len(COLUMNS)}")
        try:
            values = tuple(float(cell) for cell in cells)
        except ValueError as error:
            raise TableError(f"{path}, line {number}: {error}") from error
        rows.append(check_row(values, number))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def check_row(row, number):
    if len(row) != len(COLUMNS):
        raise TableError(f"row {number}: {len(row)} values, not {len(COLUMNS)}")
    vdd, vid, t_dec = (float(value) for value in row)
    if not all(math.isfinite(value) for value in (vdd, vid, t_dec)):
        raise TableError(f"row {number}: not a finite number in {row}")
    if not 0.5 < vdd < 2.0 or vid <= 0 or t_dec <= 0:
        raise TableError(f"row {number}: out of range ({vdd} V, {vid} mV, {t_dec} ns)")
    return (vdd, vid, t_dec)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "tables" / "strongarm_delay.csv"))
    parser.add_argument("--runs", default=None, help="folder for the runs (default: beside --out)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2 here)")
    args = parser.parse_args(argv)
    runs = Path(args.runs) if args.runs else Path(args.out).parent / "runs"
    try:
        rows = sweep(args.corner, runs, jobs=args.jobs)
        path = write_csv(rows, args.out)
    except (TableError, spice.SimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# StrongARM delay table at {args.corner}: {path}")
    for vdd, vid, t_dec in rows:
        print(f"vdd {vdd:g} V, vid {vid:g} mV: t_dec_ns = {t_dec:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
