"""`make tdec`: the column's decision time against input difference and supply, for the datasheet.

A sweep outside sign-off, at the typical process and 27 C with no mismatch: benches/tdec.sp at each
supply of SUPPLIES and each input difference of DIFFERENCES_MV (BL - BLREF = +vid and -vid in turn, at a
common mode of 0.175 V, the trim code held at 0), one ngspice run each, one thread a run, at most --jobs
at once. Each run's reads of edges 2 to 9 (8 reads, each of which must toggle DOUT) are judged by
kamsa.reads as the path's reads are: the worst decision time from the STROBE pin to DOUT, and how many
were wrong or late.

The netlist is the extracted core as the sign-off simulated it (--cells extracted, the default): the
cells file of the offset bench's run at tt in the sign-off's output folder (RESULTS, build/signoff by
default), which holds kamsa_preamp, kamsa_bias and kamsa_latch as extracted (capacitance only) and the
trim DAC and the calibration switches on the schematic; or the schematics in circuits/ (--cells
schematic). The record is OUT/tdec.csv (build/tdec by default), one row a run, with a header that names
the netlist, the corner and the date; kamsa/datasheet.py draws it.

    python -m kamsa.tdec [--cells extracted|schematic] [--results build/signoff] [--out build/tdec] [--jobs 2]

A simulation that fails, a waveform that can't be read, or a netlist that is missing stops the sweep
with a non-zero exit and no record.
"""

import argparse
import concurrent.futures
import datetime
import os
import shutil
import subprocess
import sys
from pathlib import Path

from kamsa import reads, spice, trim, waves

BENCH = spice.ROOT / "benches" / "tdec.sp"
SUPPLIES = (1.08, 1.2, 1.32)
DIFFERENCES_MV = (0.3, 1.0, 3.0, 10.0, 30.0)
COMMON = 0.175
START, STOP = 100e-9, 480e-9          # edges 2 to 9 of the strobe source (10 ns + k x 50 ns)
COLUMNS = ("cells", "corner", "temp_c", "vdd_v", "cm_v", "vid_mv", "reads", "errors", "late", "t_dec_ns")
CELL_NAMES = ("kamsa_bias", "kamsa_preamp", "kamsa_trimdac", "kamsa_calsw", "kamsa_latch")


class SweepError(RuntimeError):
    """The sweep has no figure: a missing netlist, a failed run or an unreadable waveform."""


def extracted_cells(results):
    """The cells file of the offset bench's first tt run folder in a sign-off output folder."""
    found = sorted(Path(results, "kamsa", "spec", "offset").glob("tt_sample_*/cells.spice"))
    if not found:
        raise SweepError(f"no extracted netlist: {Path(results) / 'kamsa/spec/offset/tt_sample_*/cells.spice'} is missing "
                         "(run the sign-off first, or give --cells schematic)")
    return found[0]


def cells_text(kind, results):
    """(text of the five cells, where it came from)."""
    if kind == "schematic":
        text = "\n".join((spice.ROOT / "circuits" / f"{name}.spice").read_text() for name in CELL_NAMES)
        return text, "the schematics in circuits/"
    path = extracted_cells(results)
    text = path.read_text()
    lowered = text.lower()
    missing = [name for name in CELL_NAMES if f".subckt {name} " not in lowered]
    if missing:
        raise SweepError(f"{path} holds no subcircuit {', '.join(missing)}")
    return text, f"the extracted core as the sign-off simulated it ({path})"


def run_one(vdd, vid_mv, cells, out):
    """One run: the deck at tt, supply vdd, input +-vid_mv; returns the row of the record."""
    where = spice.corner("tt", vdd)
    folder = Path(out).resolve() / f"{vdd:g}V-{vid_mv:g}mV"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(spice.header(where))
    (folder / "cells.spice").write_text(cells)
    spice.spiceinit(folder)
    setup = trim.Setup(folder, folder / "header.spice", folder / "cells.spice", where["vdd"], spice.stdcells())
    name = setup.deck(str(BENCH), params=[("vid", f"{vid_mv * 1e-3:.6g}"), ("cm", f"{COMMON:g}")])
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=1800)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    found = spice.check_log(text, ("vid_mv",), done.returncode, f"ngspice on {folder / name}.sp")
    if abs(found["vid_mv"][-1] - vid_mv) > 1e-6 * max(1.0, vid_mv):
        raise SweepError(f"{folder}: the run took vid = {found['vid_mv'][-1]:g} mV, not {vid_mv:g} mV")
    judged = reads.check_file(folder / "tdec.txt", START, STOP)
    return dict(cells="", corner="tt", temp_c=f"{where['temp']:g}", vdd_v=f"{vdd:g}", cm_v=f"{COMMON:g}",
                vid_mv=f"{vid_mv:g}", reads=judged.reads, errors=judged.errors, late=judged.late,
                t_dec_ns=f"{judged.t_dec_ns:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="decision time against input difference and supply (make tdec)")
    parser.add_argument("--cells", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--results", default=str(spice.ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "tdec"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        print("error: --jobs must be 1 or 2 (at most two ngspice runs at once)", file=sys.stderr)
        return 2
    try:
        cells, source = cells_text(args.cells, args.results)
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    record = out / "tdec.csv"
    if record.exists():
        record.unlink()              # no stale record survives a failed sweep
    cases = [(vdd, vid) for vdd in SUPPLIES for vid in DIFFERENCES_MV]
    print(f"# tdec: {len(cases)} runs at tt, 27 C, no mismatch, {args.jobs} at a time; cells: {source}", flush=True)
    rows, failed = [], 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, vdd, vid, cells, out): (vdd, vid) for vdd, vid in cases}
        for future in concurrent.futures.as_completed(futures):
            vdd, vid = futures[future]
            try:
                row = future.result()
            except (spice.SimError, waves.WaveError, trim.BenchError, SweepError, subprocess.TimeoutExpired) as error:
                failed += 1
                print(f"error: {vdd:g} V, {vid:g} mV: {error}", file=sys.stderr, flush=True)
                continue
            row["cells"] = args.cells
            rows.append(row)
            print(f"{vdd:g} V, +-{vid:g} mV: t_dec {row['t_dec_ns']} ns, {row['reads']} reads, "
                  f"{row['errors']} wrong, {row['late']} late", flush=True)
    if failed:
        print(f"error: {failed} of {len(cases)} runs failed; no record written", file=sys.stderr)
        return 1
    rows.sort(key=lambda row: (float(row["vdd_v"]), float(row["vid_mv"])))
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# generated by kamsa/tdec.py (make tdec) on {stamp}: benches/tdec.sp at tt, 27 C, no mismatch, "
             f"code 0, CM {COMMON:g} V; cells: {source}", ",".join(COLUMNS)]
    lines += [",".join(str(row[name]) for name in COLUMNS) for row in rows]
    out.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"# record: {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
