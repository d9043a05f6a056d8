"""`make datasheet`: docs/datasheet.md and its curves (docs/ds_*.png) from recorded results.

It simulates nothing and runs nothing that the sign-off runs: it reads
  RESULTS  the sign-off's output folder (build/signoff): kamsa/report.json, kamsa/spec/values.csv, the
           run folders kamsa/spec/BENCH/RUN with their logs (command.log of a command bench; run.log and
           post.log of a deck) and the ripple bench's waveform ripple.txt, and the drawn blocks' own
           kamsa_preamp/, kamsa_bias/ and kamsa_latch/report.json
  MC       `make mc`'s folder (build/mc): CORNER.json for tt, slow and fast
  TDEC     `make tdec`'s folder (build/tdec): tdec.csv, the decision time against input and supply
  PHASES   `make ripple-phases`'s folder (build/ripple_phases): phases.md
  SIGNOFF  the sign-off's configurations and pending list (signoff/): kamsa.toml with the limits that it
           includes, kamsa_preamp.toml, kamsa_bias.toml, kamsa_latch.toml, pending
and, in the project, docs/datasheet.in.md (the text that is not generated, with one {{NAME}} line for
each generated section) and the layout pictures docs/layout_*.png.

Sections (the template's {{NAME}} lines) and what each reads:
  SOURCES      where every figure came from: RESULTS/kamsa/report.json (and its date), MC, TDEC, PHASES
  OFFSET       offset before and after trim: the model's histograms (MC/CORNER.json, raw_mv and
               residual_mv) with the offset bench's samples marked (values.csv rows offset, offset_raw)
  TRIM_CODE    offset against trim code, model against transistors: the model bench's run folders
               (vos_model_cC_mv and vos_tran_cC_mv, C in m31 m16 m1 0 p1 p16 p31)
  TDEC         decision time against input difference and supply (TDEC/tdec.csv)
  CALIBRATION  the trim code against time under the ripple: a ripple run folder's ripple.txt, the code
               replayed from DOUT at each falling STROBE edge through the FSM's sequence
               (rtl/kamsa_cal.sv) and checked against the run's printed code and DONE's rise
  PHASES       the read margin over the 20 ripple phases (PHASES/phases.md)
  SUPPLY       supply current (values.csv row idd), supply rejection at each common mode (the offset
               bench's run folders, psrr_cmN_db), noise (values.csv row noise)
  AREA         the drawn blocks' areas (RESULTS/kamsa_BLOCK/report.json) and their layouts (docs/layout_*.png)
  TABLE        every row of the sign-off, the column's and each drawn block's, with its limit (SIGNOFF's
               configurations), its worst figure (values.csv, held to report.json's own), margin, view and
               status (report.json), the rows of the pending list marked as pending

A missing input stops the target with one line naming it (exit 1) and writes nothing; with
--allow-missing each section whose input is missing says so in the datasheet, the datasheet lists them at
its top, and its curve is not drawn (an old one is removed). A garbled input (an unparsed line, a missing
key or column, counts that disagree) always stops it.

    python -m kamsa.datasheet [--results build/signoff] [--mc build/mc] [--tdec build/tdec]
                              [--phases build/ripple_phases] [--signoff signoff] [--ripple-run GLOB]
                              [--template docs/datasheet.in.md] [--out docs/datasheet.md] [--allow-missing]
"""

import argparse
import csv
import datetime
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from kamsa import spice, waves

ROOT = spice.ROOT
MC_CORNERS = ("tt", "slow", "fast")
MC_KEYS = ("corner", "n", "seed", "command", "params", "raw_mv", "residual_mv", "codes", "within_1p2_share",
           "wrong_votes", "votes", "saturated", "read_error_rate_3mv")
MODEL_CODES = ("m31", "m16", "m1", "0", "p1", "p16", "p31")
BLOCKS = ("kamsa_preamp", "kamsa_bias", "kamsa_latch")
COMMONS = (("0", 0.0), ("175", 0.175), ("350", 0.35))
PNG_LIMIT = 60_000          # bytes: each curve stays a small PNG
WAIT_STROBES = 48           # rtl/kamsa_cal.sv, WAIT


class Missing(Exception):
    """An input that is not there (yet): a file or folder, named in one line."""


class Garbled(ValueError):
    """An input that is there but can't be read: never taken as an empty result."""


def shown(path):
    """A path as the datasheet names it: relative to the project when inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def stamp(path):
    """A file's modification time, UTC, as the date of the run that wrote it."""
    when = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def need(path, what):
    path = Path(path)
    if not path.exists():
        raise Missing(f"{what}: {shown(path)} is missing")
    return path


# --- readers ---------------------------------------------------------------------------------------

def read_json(path, what):
    text = need(path, what).read_text()
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise Garbled(f"{shown(path)}: not JSON ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Garbled(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise Garbled(f"{where}: {text!r} is not a finite number")
    return value


def parse_where(text, where):
    """'tt', 'tt sample 3', 'tt vdd=1.11 sample 2' -> (corner, sample or None, {key: value})."""
    words = text.split()
    if not words:
        raise Garbled(f"{where}: no corner")
    corner, sample, at = words[0], None, {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, value = word.split("=", 1)
            at[key] = value
        else:
            raise Garbled(f"{where}: can't read {text!r} (a corner, key=value and 'sample N')")
    return corner, sample, at


def read_values(results):
    """The rows of RESULTS/kamsa/spec/values.csv: [dict(row, corner, sample, at, value, unit, netlist)]."""
    return read_values_from(need(Path(results) / "kamsa" / "spec" / "values.csv", "the sign-off's figures"))


def read_values_from(path):
    """The rows of a sign-off's values.csv."""
    lines = path.read_text().strip().split("\n")
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0].strip().split(",") != header:
        raise Garbled(f"{shown(path)}: the header is not {','.join(header)}")
    rows = []
    for number_, fields in enumerate(csv.reader(lines[1:]), start=2):
        where = f"{shown(path)}:{number_}"
        if len(fields) != len(header):
            raise Garbled(f"{where}: {len(fields)} fields, not {len(header)}")
        corner, sample, at = parse_where(fields[1], where)
        rows.append(dict(row=fields[0], where=fields[1], corner=corner, sample=sample, at=at,
                         value=number(fields[2], where), unit=fields[3], netlist=fields[4]))
    if not rows:
        raise Garbled(f"{shown(path)}: no rows")
    return rows


def rows_named(values, name):
    return [row for row in values if row["row"] == name]


def read_pending(path):
    """{key: reason} of signoff/pending."""
    found = {}
    for line in need(path, "the pending list").read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        found[key] = reason.strip()
    return found


def run_text(folder):
    """The printed output of one run folder: command.log (a command bench), or run.log and post.log."""
    folder = Path(folder)
    if (folder / "command.log").is_file():
        return (folder / "command.log").read_text()
    if (folder / "run.log").is_file():
        post = folder / "post.log"
        return (folder / "run.log").read_text() + ("\n" + post.read_text() if post.is_file() else "")
    raise Missing(f"the log of the run {shown(folder)}: no command.log or run.log")


def bench_runs(results, bench, what):
    """{run folder's name: {figure: last value}} of every run of a bench in RESULTS."""
    base = need(Path(results) / "kamsa" / "spec" / bench, what)
    runs = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        runs[folder.name] = {key: values[-1] for key, values in spice.figures(run_text(folder)).items()}
    if not runs:
        raise Missing(f"{what}: {shown(base)} holds no run folder")
    return runs


def read_mc(folder, corner):
    """MC/CORNER.json of `make mc`, checked: every key, N values of raw_mv and residual_mv, the corner."""
    path = Path(folder) / f"{corner}.json"
    data = read_json(path, f"the model's Monte Carlo at {corner} (make mc)")
    if not isinstance(data, dict):
        raise Garbled(f"{shown(path)}: not an object")
    missing = [key for key in MC_KEYS if key not in data]
    if missing:
        raise Garbled(f"{shown(path)}: no key {', '.join(missing)}")
    if data["corner"] != corner:
        raise Garbled(f"{shown(path)}: corner {data['corner']!r} in the file of {corner}")
    n = data["n"]
    if not isinstance(n, int) or n < 1:
        raise Garbled(f"{shown(path)}: n = {n!r} is not a positive count")
    for key in ("raw_mv", "residual_mv"):
        values = data[key]
        if not isinstance(values, list) or len(values) != n:
            raise Garbled(f"{shown(path)}: {key} holds {len(values) if isinstance(values, list) else 'no list of'} "
                          f"values where n = {n}")
        data[key] = np.array([number(value, f"{shown(path)}: {key}") for value in values])
    return data


def read_tdec(folder):
    """The rows of TDEC/tdec.csv (make tdec) and its header line: (rows, header)."""
    path = need(Path(folder) / "tdec.csv", "the decision-time sweep (make tdec)")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3 or not lines[0].startswith("# generated by kamsa/tdec.py"):
        raise Garbled(f"{shown(path)}: no header line from kamsa/tdec.py, or no rows")
    columns = ["cells", "corner", "temp_c", "vdd_v", "cm_v", "vid_mv", "reads", "errors", "late", "t_dec_ns"]
    if lines[1].split(",") != columns:
        raise Garbled(f"{shown(path)}: the columns are not {','.join(columns)}")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        where = f"{shown(path)}:{index}"
        if len(fields) != len(columns):
            raise Garbled(f"{where}: {len(fields)} fields, not {len(columns)}")
        row = dict(zip(columns, fields))
        for key in ("vdd_v", "cm_v", "vid_mv", "reads", "errors", "late"):
            row[key] = number(row[key], where)
        # a run whose reads never reached their level has no decision time (nan): it is a wrong run
        row["t_dec_ns"] = float(row["t_dec_ns"]) if row["t_dec_ns"] == "nan" else number(row["t_dec_ns"], where)
        if row["reads"] < 1:
            raise Garbled(f"{where}: no read was judged")
        rows.append(row)
    return rows, lines[0].lstrip("# ")


PHASE_HEADER = ["corner", "VDD", "phase", "code", "fails", "margin, high plateau (mV)", "margin, low plateau (mV)"]


def read_phases(folder):
    """The rows of PHASES/phases.md (make ripple-phases): [dict(corner, vdd, k, phases, code, fails, high, low)]."""
    path = need(Path(folder) / "phases.md", "the ripple phases' record (make ripple-phases)")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != PHASE_HEADER or not all(set(cell) <= set("-:") for cell in cells[1]):
        raise Garbled(f"{shown(path)}: not the table that kamsa/ripple_phases.py writes")
    rows = []
    for index, fields in enumerate(cells[2:], start=3):
        where = f"{shown(path)}:{index}"
        match = re.fullmatch(r"(\d+)/(\d+)", fields[2]) if len(fields) == 7 else None
        if match is None or not fields[1].endswith(" V"):
            raise Garbled(f"{where}: can't read the row {lines[index - 1]!r}")
        rows.append(dict(corner=fields[0], vdd=number(fields[1][:-2], where), k=int(match[1]), phases=int(match[2]),
                         code=int(number(fields[3], where)), fails=int(number(fields[4], where)),
                         high=number(fields[5], where), low=number(fields[6], where)))
    return rows


# --- what the generator computes -------------------------------------------------------------------

def margin(value, least=None, most=None):
    """How far a figure lies inside its limits, in its unit (negative: outside): value - least for a
    lower limit, most - value for an upper one, the smaller of the two for both; None for no limit."""
    sides = ([value - least] if least is not None else []) + ([most - value] if most is not None else [])
    return min(sides) if sides else None


def worst_index(values, lower_is_worse):
    """The index of the worst of values: the least where a lower value is worse, else the greatest; the
    first of equal ones."""
    if len(values) == 0:
        raise ValueError("no values to pick a worst from")
    array = np.asarray(values, dtype=float)
    return int(np.argmin(array) if lower_is_worse else np.argmax(array))


def spread(values):
    """(mean, sigma, greatest magnitude, 99.9 % point of the magnitude) of a sample."""
    array = np.asarray(values, dtype=float)
    if array.size < 2:
        raise ValueError("a spread needs two values at least")
    magnitude = np.abs(array)
    return float(np.mean(array)), float(np.std(array, ddof=1)), float(np.max(magnitude)), float(np.percentile(magnitude, 99.9))


def phase_summary(rows):
    """{(corner, vdd): dict(runs, fails, codes, high, high_k, low, low_k)}: the least margin on each
    plateau and its phase."""
    found = {}
    for key in sorted({(row["corner"], row["vdd"]) for row in rows}, key=lambda key: (corner_order(key[0]), key[1])):
        mine = [row for row in rows if (row["corner"], row["vdd"]) == key]
        high = worst_index([row["high"] for row in mine], True)
        low = worst_index([row["low"] for row in mine], True)
        found[key] = dict(runs=len(mine), phases=mine[0]["phases"], fails=sum(row["fails"] for row in mine),
                          codes=sorted({row["code"] for row in mine}), high=mine[high]["high"], high_k=mine[high]["k"],
                          low=mine[low]["low"], low_k=mine[low]["k"])
    return found


def replay(decisions, wait=WAIT_STROBES):
    """The calibration FSM's outputs after each strobe (falling STROBE edge after RST_N's rise), from the
    decisions that it sampled there: rtl/kamsa_cal.sv's sequence, step by step. Returns a list of dicts
    (code, half, cal, done) after each strobe; code is the signed value (trim_s ? -trim_m : +trim_m)."""
    state, counted, votes = "wait", 0, []
    sign, half, magnitude, mask, rerun, cal, done = 0, 0, 0, 0, False, 1, 0
    trace = []
    for dec in decisions:
        dec = int(bool(dec))
        if state == "wait":
            counted += 1
            if counted == wait:
                state = "sign"
        elif state in ("sign", "vote", "revote"):
            if len(votes) < 2:
                votes.append(dec)
            else:
                majority = int(sum(votes) + dec >= 2)
                votes = []
                if state == "sign":
                    sign, half, magnitude, mask, state = majority, 1, 16, 16, "settle"
                elif state == "vote":
                    kept = magnitude if majority == sign else magnitude & ~mask
                    if mask != 1:
                        magnitude, mask, state = kept | (mask >> 1), mask >> 1, "settle"
                    elif kept == 0 and not rerun:
                        magnitude, half, mask, state = 0, 0, 0, "revote"
                    else:
                        magnitude, half, cal, mask, state = kept, 0, 0, 0, "last"
                elif majority != sign:
                    sign, half, magnitude, mask, rerun, state = majority, 1, 16, 16, True, "settle"
                else:
                    cal, state = 0, "last"
        elif state == "settle":
            state = "vote"
        elif state == "last":
            done, state = 1, "hold"
        trace.append(dict(code=-magnitude if sign else magnitude, half=half, cal=cal, done=done))
    return trace


def calibration_trace(path, printed_code):
    """From a ripple run's waveform: (time, vdd, strobe times, codes after each strobe, DONE's rise). The
    decisions are DOUT 1 ns before each falling STROBE edge after RST_N's rise; the replayed code must end
    at the run's printed code, and the replay's DONE must rise in the strobe period in which the
    waveform's DONE rises, or the trace is garbled."""
    data = waves.read(path, "v(vdd)", "v(strobe)", "v(dout)", "v(done)", "v(rst_n)")
    time, supply = data["time"], data["v(vdd)"]
    released = waves.crossings(time, data["v(rst_n)"] - supply / 2, 0.0, rising=True)
    if released.size == 0:
        raise Garbled(f"{shown(path)}: RST_N never rose")
    release = released[-1]
    falls = waves.crossings(time, data["v(strobe)"] - supply / 2, 0.0, rising=False)
    falls = falls[falls > release]
    dout = waves.at(time, data["v(dout)"] - supply / 2, falls - 1e-9)
    trace = replay(dout > 0)
    done_at = [index for index, step in enumerate(trace) if step["done"]]
    rises = waves.crossings(time, data["v(done)"] - supply / 2, 0.0, rising=True)
    rises = rises[rises > release]
    if not done_at or rises.size == 0:
        raise Garbled(f"{shown(path)}: the calibration did not finish (DONE in the waveform: {rises.size > 0}, "
                      f"in the replay: {bool(done_at)})")
    first = done_at[0]
    if not (falls[first] < rises[0] < (falls[first + 1] if first + 1 < falls.size else math.inf)):
        raise Garbled(f"{shown(path)}: the replayed DONE follows strobe {first + 1} ({falls[first] * 1e6:.4g} us); "
                      f"the waveform's rises at {rises[0] * 1e6:.4g} us")
    codes = np.array([step["code"] for step in trace])
    if codes[first] != printed_code:
        raise Garbled(f"{shown(path)}: the replayed code is {codes[first]}, the run printed {printed_code}")
    return dict(time=time, vdd=supply, falls=falls, codes=codes, half=np.array([step["half"] for step in trace]),
                release=float(release), done=float(rises[0]), strobes=first + 1)


# --- curves -----------------------------------------------------------------------------------------

def new_figure(height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.figure(figsize=(7.0, height), dpi=90)


def png(figure):
    import matplotlib.pyplot as plt
    buffer = io.BytesIO()
    figure.tight_layout()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    plt.close(figure)
    # a palette of 64 colours (Pillow, which matplotlib brings): a line plot needs no more, and its PNG is
    # a third of the RGBA one's size
    from PIL import Image
    buffer.seek(0)
    small = io.BytesIO()
    Image.open(buffer).convert("RGB").quantize(colors=64).save(small, format="png", optimize=True)
    data = small.getvalue()
    if len(data) > PNG_LIMIT:
        raise Garbled(f"a curve came out at {len(data)} bytes, over {PNG_LIMIT}: too many points to draw small")
    return data


def plain_ticks(minor=False):
    """Tick labels as plain numbers (1, 10, 100) on a log axis; none on its minor ticks."""
    from matplotlib.ticker import FuncFormatter
    return FuncFormatter(lambda value, _: "" if minor else f"{value:g}")


COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def corner_order(name):
    """Sort key: tt, slow, fast, then any other corner by name."""
    return (list(COLOURS).index(name) if name in COLOURS else len(COLOURS), name)


# --- sections ---------------------------------------------------------------------------------------

class Inputs:
    def __init__(self, args):
        self.results, self.mc, self.tdec, self.phases = (Path(args.results), Path(args.mc), Path(args.tdec),
                                                         Path(args.phases))
        self.ripple_run = args.ripple_run
        self.signoff = Path(args.signoff)
        self.pending = self.signoff / "pending"
        self._values = None

    @property
    def values(self):
        if self._values is None:
            self._values = read_values(self.results)
        return self._values

    def report_path(self):
        return need(self.results / "kamsa" / "report.json", "the sign-off's report")

    def column_view(self):
        """The column benches' view, from the configuration: which cells are extracted, which schematic."""
        _, layouts, cells = read_config(self.signoff / "kamsa.toml")
        drawn = [cell for cell in cells if cell in layouts]
        rest = [cell for cell in cells if cell not in layouts]
        return (f"the extracted core ({', '.join(drawn)} extracted from their layouts, capacitance only"
                + (f"; {', '.join(rest)} on the schematic)" if rest else ")"))

    def signoff_run(self):
        """The sign-off run, as each caption names it: its folder and the date of its report."""
        path = self.report_path()
        return f"sign-off run {shown(self.results)} (report.json of {stamp(path)})"


def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def section_offset(inputs, curves):
    values = inputs.values
    samples = {"raw": rows_named(values, "offset_raw"), "cal": rows_named(values, "offset")}
    for key, rows in samples.items():
        if not rows:
            raise Missing(f"the offset bench's samples: values.csv has no row {'offset_raw' if key == 'raw' else 'offset'}")
    absent = [shown(inputs.mc / f"{corner}.json") for corner in MC_CORNERS if not (inputs.mc / f"{corner}.json").exists()]
    if absent:
        raise Missing(f"the model's Monte Carlo (make mc): {', '.join(absent)} {'is' if len(absent) == 1 else 'are'} missing")
    models = {corner: read_mc(inputs.mc, corner) for corner in MC_CORNERS}
    figure = new_figure(3.6)
    lines = ["| corner | N (seed) | before trim: sigma, largest abs (mV) | after trim: sigma, largest abs, 99.9 % (mV) "
             "| share within 1.2 mV | saturated | transistor samples: before, after trim (mV) |", "|---|---|---|---|---|---|---|"]
    for column, (key, label, limit) in enumerate((("raw_mv", "before trim", None), ("residual_mv", "after trim", 1.2))):
        axes = figure.add_subplot(1, 2, column + 1)
        axes.set_yscale("log")
        top = max(float(np.max(np.abs(model[key]))) for model in models.values())
        marked = [row["value"] for row in samples["raw" if key == "raw_mv" else "cal"]]
        edges = np.linspace(0, max(top, max(marked, default=0), limit or 0) * 1.05, 61)
        for corner, model in models.items():
            axes.hist(np.abs(model[key]), bins=edges, histtype="step", color=COLOURS.get(corner), label=f"model, {corner}")
            marks = [row["value"] for row in samples["raw" if key == "raw_mv" else "cal"] if row["corner"] == corner]
            axes.plot(marks, [0.7] * len(marks), "v", color=COLOURS.get(corner), markersize=7,
                      label=f"transistors, {corner}")
        axes.set_ylim(bottom=0.5)
        axes.yaxis.set_major_formatter(plain_ticks())
        axes.yaxis.set_minor_formatter(plain_ticks(minor=True))
        if limit:
            axes.axvline(limit, color="k", linestyle="--", linewidth=1)
            axes.text(limit, 0.55, " limit", fontsize=8)
        axes.set_xlabel(f"|offset| {label} (mV, input-referred)")
        axes.set_ylabel("samples")
        axes.legend(fontsize=6, ncol=2, loc="upper right")
    curves["ds_offset.png"] = png(figure)
    for corner, model in models.items():
        raw, cal = spread(model["raw_mv"]), spread(model["residual_mv"])
        before = ", ".join(fmt(row["value"], 3) for row in samples["raw"] if row["corner"] == corner)
        after = ", ".join(fmt(row["value"], 3) for row in samples["cal"] if row["corner"] == corner)
        lines.append(f"| {corner} | {model['n']} ({model['seed']}) | {fmt(raw[1], 3)}, {fmt(raw[2], 3)} | "
                     f"{fmt(cal[1], 3)}, {fmt(cal[2], 3)}, {fmt(cal[3], 3)} | {fmt(model['within_1p2_share'], 5)} | "
                     f"{model['saturated']} | {before or 'none'}; {after or 'none'} |")
    seeds = ", ".join(f"{corner} seed {model['seed']}" for corner, model in models.items())
    text = [f"![offset before and after trim](ds_offset.png)", "",
            f"Figure: the magnitude of the input-referred offset before trim (left) and after it (right), the model's "
            f"histogram over N samples a corner (`make mc`, {shown(inputs.mc)}, {seeds}: the model) with the offset "
            f"bench's mismatch samples marked (triangles; {inputs.signoff_run()}, on {inputs.column_view()}). The bench prints the magnitude, after trim the worst of CM 0, 0.175 and 0.35 V and of both "
            "directions of approach; the model's residual is its own definition (make mc's record).", ""]
    return "\n".join(text + lines)


def section_trim_code(inputs, curves):
    runs = bench_runs(inputs.results, "model", "the model bench's run folders (model, transistors)")
    figure = new_figure()
    axes = figure.add_subplot(1, 1, 1)
    codes = [-31, -16, -1, 0, 1, 16, 31]
    lines = ["| run | " + " | ".join(f"code {code:+d}" if code else "code 0" for code in codes) + " | worst difference (mV) |",
             "|---|" + "---|" * (len(codes) + 1)]
    for name, found in sorted(runs.items(), key=lambda item: corner_order(item[0].split("_")[0])):
        model, tran = [], []
        for tag in MODEL_CODES:
            for kind, into in (("model", model), ("tran", tran)):
                key = f"vos_{kind}_c{tag}_mv"
                if key not in found:
                    raise Garbled(f"{shown(inputs.results / 'kamsa/spec/model' / name)}: no figure {key}")
                into.append(found[key])
        corner = name.split("_")[0]
        axes.plot(codes, model, "-", color=COLOURS.get(corner), label=f"model, {name}")
        axes.plot(codes, tran, "o", color=COLOURS.get(corner), label=f"transistors, {name}")
        worst = worst_index(np.abs(np.subtract(model, tran)), False)
        lines.append(f"| {name} | " + " | ".join(f"{fmt(m, 4)} / {fmt(t, 4)}" for m, t in zip(model, tran))
                     + f" | {fmt(abs(model[worst] - tran[worst]), 3)} (code {codes[worst]:+d}) |")
    axes.set_xlabel("trim code (LSB)")
    axes.set_ylabel("input-referred offset (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    curves["ds_trim_code.png"] = png(figure)
    return "\n".join(["![offset against trim code](ds_trim_code.png)", "",
                      f"Figure: input-referred offset against the trim code held, the model (lines) against the "
                      f"transistors (points): the model bench's runs in the {inputs.signoff_run()}. Each cell of the "
                      "table: model / transistors, mV.", ""] + lines)


def section_tdec(inputs, curves):
    rows, header = read_tdec(inputs.tdec)
    figure = new_figure()
    axes = figure.add_subplot(1, 1, 1)
    lines = ["| VDD (V) | " + " | ".join(f"+-{fmt(vid)} mV" for vid in sorted({row['vid_mv'] for row in rows})) + " |"]
    differences = sorted({row["vid_mv"] for row in rows})
    lines.append("|---|" + "---|" * len(differences))
    wrong = []
    for vdd in sorted({row["vdd_v"] for row in rows}):
        mine = sorted((row for row in rows if row["vdd_v"] == vdd), key=lambda row: row["vid_mv"])
        right = [row for row in mine if row["errors"] == 0 and row["late"] == 0 and math.isfinite(row["t_dec_ns"])]
        wrong += [row for row in mine if row not in right]
        axes.plot([row["vid_mv"] for row in right], [row["t_dec_ns"] for row in right], "o-", label=f"VDD {fmt(vdd)} V")
        cells = {row["vid_mv"]: (fmt(row["t_dec_ns"], 3) if row in right else
                                 f"{int(row['errors'])} wrong, {int(row['late'])} late of {int(row['reads'])}")
                 for row in mine}
        lines.append(f"| {fmt(vdd)} | " + " | ".join(cells.get(vid, "not run") for vid in differences) + " |")
    axes.axhline(3.0, color="k", linestyle="--", linewidth=1)
    axes.text(differences[0], 3.0, " limit 3 ns", fontsize=8, va="bottom")
    axes.set_xscale("log")
    axes.set_xlabel("input difference |BL - BLREF| (mV)")
    axes.set_ylabel("decision time, worst (ns)")
    axes.set_xticks(differences, [fmt(vid) for vid in differences])
    axes.minorticks_off()
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    curves["ds_tdec.png"] = png(figure)
    cells = rows[0]["cells"]
    written = header.removeprefix("generated by kamsa/tdec.py (make tdec) ").replace(": ", " (", 1) + ")"
    view = inputs.column_view() if cells == "extracted" else "the schematics in circuits/"
    named = ", ".join(f"{fmt(row['vdd_v'])} V at {fmt(row['vid_mv'])} mV" for row in wrong)
    note = f" Runs with wrong or late reads are not drawn: {named}." if wrong else ""
    return "\n".join(["![decision time against input difference and supply](ds_tdec.png)", "",
                      f"Figure: the worst decision time of 8 reads, each toggling DOUT, against the input difference, "
                      f"at three supplies, on {view}, at tt and 27 C with no mismatch and the trim code at 0: `make "
                      f"tdec`, its record {shown(inputs.tdec / 'tdec.csv')} written {written}.{note} Worst decision "
                      "time (ns):", ""] + lines)


def deck_figure(folder, name):
    """A figure that a command bench's own deck printed into its ngspice log (NAME.log beside NAME.sp in
    the run folder), the last one found; None when no deck printed it."""
    values = []
    for log in sorted(Path(folder).glob("*.log")):
        if log.name != "command.log" and log.with_suffix(".sp").is_file():
            values += spice.figures(log.read_text()).get(name, [])
    return values[-1] if values else None


def find_ripple_run(inputs):
    base = need(inputs.results / "kamsa" / "spec" / "ripple", "the ripple bench's run folders")
    found = sorted(path for path in base.glob(inputs.ripple_run) if path.is_dir())
    if not found:
        raise Missing(f"a ripple run folder: {shown(base)}/{inputs.ripple_run} matches none")
    return found[0]


def section_calibration(inputs, curves):
    folder = find_ripple_run(inputs)
    found = spice.figures(run_text(folder))
    if "code" not in found:
        raise Garbled(f"{shown(folder)}: the run printed no code")
    wave = need(folder / "ripple.txt", "the ripple run's waveform")
    trace = calibration_trace(wave, int(round(found["code"][-1])))
    figure = new_figure(4.2)
    top = figure.add_subplot(2, 1, 1)
    window = (trace["time"] > trace["release"] - 0.2e-6) & (trace["time"] < trace["done"] + 0.3e-6)
    top.plot(trace["time"][window] * 1e6, trace["vdd"][window], linewidth=0.4, color="tab:gray")
    top.set_ylabel("VDD (V)")
    bottom = figure.add_subplot(2, 1, 2, sharex=top)
    steps = trace["falls"][: trace["strobes"]]
    codes = trace["codes"][: trace["strobes"]]
    bottom.step(np.concatenate([[trace["release"]], steps]) * 1e6, np.concatenate([[0], codes]), where="post",
                color="tab:blue", label="trim code")
    bottom.axvline(trace["done"] * 1e6, color="k", linestyle="--", linewidth=1)
    bottom.text(trace["done"] * 1e6, bottom.get_ylim()[1] * 0.8 if codes.max() > 0 else 1, " DONE", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("trim code (LSB)")
    bottom.grid(alpha=0.3)
    curves["ds_calibration.png"] = png(figure)
    phase = deck_figure(folder, "phase_deg")
    return "\n".join(["![calibration under the supply ripple](ds_calibration.png)", "",
                      f"Figure: the supply (top) and the trim code after each strobe, each magnitude bit's trial included "
                      f"(bottom), from reset release to DONE, in the ripple "
                      f"bench's run {folder.name} of the {inputs.signoff_run()}, on {inputs.column_view()}, at "
                      + (f"a ripple phase of {fmt(phase)} deg" if phase is not None else "a ripple phase that its deck did not print")
                      + f". RST_N rose at {fmt(trace['release'] * 1e6)} us, DONE at "
                      f"{fmt(trace['done'] * 1e6)} us ({fmt((trace['done'] - trace['release']) * 1e6)} us, "
                      f"{trace['strobes']} strobes), final code {int(trace['codes'][trace['strobes'] - 1])}. The code is "
                      "replayed from DOUT at each falling STROBE edge through the FSM's sequence (rtl/kamsa_cal.sv), "
                      "since the waveform file holds no trim pins; the replay's last code is the run's printed code and "
                      "its DONE rises in the same strobe period as the waveform's, or the datasheet is not made.", ""])


def section_phases(inputs, curves):
    rows = read_phases(inputs.phases)
    summary = phase_summary(rows)
    figure = new_figure()
    axes = figure.add_subplot(1, 1, 1)
    lines = ["| corner, supply | phases run | failures | codes | least margin, high plateau (mV) | "
             "least margin, low plateau (mV) |", "|---|---|---|---|---|---|"]
    for (corner, vdd), found in summary.items():
        mine = sorted((row for row in rows if (row["corner"], row["vdd"]) == (corner, vdd)), key=lambda row: row["k"])
        colour = COLOURS.get(corner)
        axes.plot([row["k"] for row in mine], [row["high"] for row in mine], "o-", color=colour,
                  label=f"{corner} {fmt(vdd)} V, high plateau")
        axes.plot([row["k"] for row in mine], [row["low"] for row in mine], "s--", color=colour,
                  label=f"{corner} {fmt(vdd)} V, low plateau")
        lines.append(f"| {corner}, {fmt(vdd)} V | {found['runs']} of {found['phases']} | {found['fails']} | "
                     f"{', '.join(str(code) for code in found['codes'])} | {fmt(found['high'])} (phase {found['high_k']}) | "
                     f"{fmt(found['low'])} (phase {found['low_k']}) |")
    axes.set_xlabel(f"ripple phase k (k / {rows[0]['phases']} of its period)")
    axes.set_xticks(sorted({row["k"] for row in rows}))
    axes.set_ylabel("least read margin (mV, input-referred)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    curves["ds_phases.png"] = png(figure)
    path = inputs.phases / "phases.md"
    return "\n".join(["![read margin over the ripple phases](ds_phases.png)", "",
                      f"Figure: the least read margin on each plateau of the ripple at each of its 20 phases against "
                      f"the strobe: `make ripple-phases` ({shown(inputs.phases)}, record of {stamp(path)}; seed 1, the "
                      "schematic netlists): the preamplifier's output difference 0.2 ns before each strobe, in the "
                      "direction of the expected decision, over the gain on that plateau; 3 mV for a path with no "
                      "offset.", ""] + lines)


def psrr_table(runs):
    """{corner: {cm tag: (worst psrr, its run, bound)}} from the offset bench's runs; the worst is the least."""
    found = {}
    for corner in sorted({name.split("_")[0] for name in runs}, key=corner_order):
        mine = {name: figures for name, figures in runs.items() if name.split("_")[0] == corner}
        found[corner] = {}
        for tag, _ in COMMONS:
            key = f"psrr_cm{tag}_db"
            having = [(name, figures[key]) for name, figures in mine.items() if key in figures]
            if having:
                index = worst_index([value for _, value in having], True)
                found[corner][tag] = (having[index][1], having[index][0], len(having), len(mine))
    return found


def section_supply(inputs, curves):
    values = inputs.values
    idd = rows_named(values, "idd")
    noise = rows_named(values, "noise")
    if not idd:
        raise Missing("the supply current: values.csv has no row idd")
    if not noise:
        raise Missing("the noise: values.csv has no row noise")
    runs = bench_runs(inputs.results, "offset", "the offset bench's run folders (psrr at each common mode)")
    runs = {name: figures for name, figures in runs.items() if "plant" not in name}
    table = psrr_table(runs)
    lines = ["| figure | corner | value | how |", "|---|---|---|---|"]
    for row in idd:
        lines.append(f"| supply current, 20 MHz strobe | {row['where']} | {fmt(row['value'])} {row['unit']} | "
                     "path bench, extracted core |")
    for row in noise:
        lines.append(f"| input-referred noise (an estimate from .noise) | {row['where']} | {fmt(row['value'])} "
                     f"{row['unit']} rms | noise bench, extracted core |")
    lines += ["", f"The extracted core: {inputs.column_view().removeprefix('the extracted core (').rstrip(')')}.", "",
              "Supply rejection, DC supply to input-referred offset, at each common mode: the worst (least) of "
              f"the offset bench's mismatch samples (runs in the {inputs.signoff_run()}; the supply stepped by 60 mV "
              "inside the range at the calibrated code). 81.6 dB is the bound that the 5 uV resolution gives.", "",
              "| corner | CM 0 V (dB) | CM 0.175 V (dB) | CM 0.35 V (dB) |", "|---|---|---|---|"]
    for corner, found in table.items():
        cells = []
        for tag, _ in COMMONS:
            if tag in found:
                value, name, having, count = found[tag]
                cells.append(f"{fmt(value)} ({name}" + (f"; only {having} of {count} runs gave one)" if having < count else ")"))
            else:
                cells.append("no figure")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def section_area(inputs, curves):
    lines = ["| block | area (um2, as the block's sign-off measures it) | its sign-off | layout |", "|---|---|---|---|"]
    total, pictures = 0.0, []
    for block in BLOCKS:
        path = inputs.results / block / "report.json"
        report = read_json(path, f"the sign-off report of {block}")
        area = block_area(report, block, path)
        total += area
        picture = ROOT / "docs" / f"layout_{block.removeprefix('kamsa_')}.png"
        need(picture, f"the layout picture of {block} (make layout-png)")
        lines.append(f"| {block} | {fmt(area, 5)} | {report_verdict(report, path)} (report.json of {stamp(path)}) | "
                     f"{picture.name} |")
        pictures += [f"![{block}]({picture.name})", "", f"Figure: {block} as drawn (`make layout`, rendered by "
                     "`make layout-png`).", ""]
    lines.append(f"| the three drawn blocks | {fmt(total, 5)} | | |")
    return "\n".join(lines + ["", "docs/layout.md holds the floorplans and checks of the drawn blocks. The trim DAC "
                              "and the calibration switches are not drawn.", ""] + pictures)


# --- the sign-off's report (report.json) ----------------------------------------------------------

def block_area(report, block, path):
    figures = report.get("figures") if isinstance(report, dict) else None
    key = f"{block}.area_um2"
    if not isinstance(figures, dict) or key not in figures:
        raise Garbled(f"{shown(path)}: no figure {key}")
    return number(figures[key], f"{shown(path)}: {key}")


def report_verdict(report, path):
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str):
        raise Garbled(f"{shown(path)}: no verdict")
    return verdict


def read_config(path):
    """A sign-off configuration (signoff/NAME.toml) with the files that it includes (paths from the
    project's root, the folder above signoff/): (its [[spec]] rows in order, the cells that it names a
    layout for, the cells of its [library])."""
    path = need(path, "a sign-off configuration")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise Garbled(f"{shown(path)}: not TOML ({error})") from None
    included = table.get("include", [])
    rows, layouts = [], set()
    for other in [included] if isinstance(included, str) else included:
        more, drawn, _ = read_config(path.resolve().parent.parent / other)
        rows += more
        layouts |= drawn
    rows += table.get("spec", [])
    library = table.get("library", {})
    cells = list(library.get("cells", []))
    layouts |= {cell["name"] for cell in table.get("cell", []) if "layout" in cell}
    if "layout" in library:
        layouts |= set(cells)
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise Garbled(f"{shown(path)}: a [[spec]] row without a name or a figure")
    return rows, layouts, cells


def limit_text(row):
    least, most = row.get("min"), row.get("max")
    if least is not None and most is not None:
        return f"{least:g} to {most:g}"
    if most is not None:
        return f"at most {most:g}"
    if least is not None:
        return f"at least {least:g}"
    return "none"


def row_worst(row, values):
    """(worst value, its where) of a row's figures in values.csv: the one with the least margin (the
    least for a lower limit, the greatest for an upper one, the nearer end for both); (None, range
    text) for a row with no limit, (None, None) for a row with no figure."""
    mine = rows_named(values, row["name"])
    if not mine:
        return None, None
    if row.get("min") is None and row.get("max") is None:
        return None, f"{fmt(min(r['value'] for r in mine))} to {fmt(max(r['value'] for r in mine))}"
    index = worst_index([margin(r["value"], row.get("min"), row.get("max")) for r in mine], lower_is_worse=True)
    return mine[index]["value"], mine[index]["where"]


def sign_off_rows(name, results, config, pending, view):
    """The table lines of one configuration's rows: limit, worst figure, margin, view and status, from
    RESULTS/NAME/report.json and values.csv; the worst is held to the report's own figure."""
    path = need(Path(results) / name / "report.json", f"the sign-off report of {name}")
    report = read_json(path, f"the sign-off report of {name}")
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = report["figures"]
    except (KeyError, TypeError):
        raise Garbled(f"{shown(path)}: no checks.spec.items or figures") from None
    values = read_values_of(results, name)
    rows, _, _ = read_config(config)
    lines = []
    for row in rows:
        item = items.get(row["name"])
        worst, where = row_worst(row, values)
        reported = figures.get(f"spec.{row['name']}")
        if worst is not None and reported is not None and not math.isclose(worst, reported, rel_tol=1e-6, abs_tol=1e-9):
            raise Garbled(f"{shown(path)}: row {row['name']}: values.csv's worst is {worst:g}, the report's {reported:g}")
        key = f"{name}:spec:{row['name']}"
        reason = pending.get(key) or (item or {}).get("pending")
        found = margin(worst, row.get("min"), row.get("max")) if worst is not None else None
        if item is None and not row.get("stretch"):
            raise Garbled(f"{shown(path)}: no item for the row {row['name']}")
        if item is not None:
            status = {"pass": "met", "fail": "unmet" if where is not None else "no figure"}.get(item.get("status"),
                                                                                             item.get("status", ""))
        else:
            status = ("not measured" if where is None else "printed" if found is None else
                      "met" if found >= 0 else "unmet")
        if row.get("stretch"):
            status = f"stretch (gates nothing): {status}"
        if reason:
            status = f"{status}; pending: {reason}"
        bench = row["figure"].split(".")[0]
        shown_view = {"model": "model against transistors" if row["name"] == "model_match" else "model",
                      "logic": "logic (RTL)", "flow": "logic (routed)"}.get(bench, view)
        figure = (f"{fmt(worst)} ({where})" if worst is not None else where or "no figure")
        unit = row.get("unit", "")
        limit = limit_text(row) + (f" {unit}" if limit_text(row) != "none" else "")
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit} | {figure} | "
                     f"{fmt(found) + ' ' + unit if found is not None else ''} | {shown_view} | {status} |")
    return report_verdict(report, path), lines


def read_values_of(results, name):
    if name == "kamsa":
        return read_values(results)
    return read_values_from(need(Path(results) / name / "spec" / "values.csv", f"the figures of {name}"))


def section_table(inputs, curves):
    pending = read_pending(inputs.pending)
    _, layouts, cells = read_config(inputs.signoff / "kamsa.toml")
    drawn = [cell for cell in cells if cell in layouts]
    schematic = [cell for cell in cells if cell not in layouts]
    verdict, lines = sign_off_rows("kamsa", inputs.results, inputs.signoff / "kamsa.toml", pending, "extracted core")
    head = ["| row | about | limit | worst figure (where) | margin | view | status |", "|---|---|---|---|---|---|---|"]
    text = [f"The column's configuration (signoff/kamsa.toml), {inputs.signoff_run()}: verdict {verdict}. The "
            "worst figure is the least of a row with a lower limit and the greatest otherwise, over corners, "
            "samples and conditions (values.csv), and equals the report's own; the margin is how far it lies "
            f"inside the limit (negative: outside). The extracted core: {', '.join(drawn)} as extracted from their "
            f"layouts (capacitance only), {', '.join(schematic)} on the schematic (signoff/kamsa.toml); since two "
            "cells are schematics the sign-off's own lines call every figure \"on the schematic\". Rows of "
            "signoff/pending are marked pending.", ""] + head + lines
    for block in BLOCKS:
        config = inputs.signoff / f"{block}.toml"
        verdict, lines = sign_off_rows(block, inputs.results, config, pending, f"extracted {block}")
        text += ["", f"{block} (signoff/{block}.toml), report.json of "
                 f"{stamp(inputs.results / block / 'report.json')}: verdict {verdict}.", ""] + head + lines
    return "\n".join(text)


def section_sources(inputs, curves):
    path = inputs.report_path()
    report = read_json(path, "the sign-off's report")
    def record(files):
        there = [file for file in files if file.exists()]
        return ", ".join(f"{shown(file)} ({stamp(file)})" for file in there) + (
            ("; " if there else "") + "missing: " + ", ".join(shown(file) for file in files if not file.exists())
            if len(there) < len(files) else "")
    return "\n".join([f"- The sign-off: `signoff run` on signoff/kamsa.toml and the drawn blocks' configurations, "
                      f"{shown(inputs.results)}, report.json of {stamp(path)}, verdict {report_verdict(report, path)}",
                      "- The model's Monte Carlo: `make mc`, " + record([inputs.mc / f"{c}.json" for c in MC_CORNERS]),
                      "- The decision-time sweep: `make tdec`, " + record([inputs.tdec / "tdec.csv"]),
                      "- The ripple phases: `make ripple-phases`, " + record([inputs.phases / "phases.md"]),
                      f"- The configurations and the pending list: {shown(inputs.signoff)}"])


SECTIONS = {"SOURCES": section_sources, "OFFSET": section_offset, "TRIM_CODE": section_trim_code,
            "TDEC": section_tdec, "CALIBRATION": section_calibration, "PHASES": section_phases,
            "SUPPLY": section_supply, "AREA": section_area, "TABLE": section_table}
PLACE = re.compile(r"^\{\{([A-Z_]+)\}\}$", re.M)


def build(template, inputs, allow_missing=False):
    """(text of the datasheet, {file name: PNG bytes}, [missing inputs]); Missing is raised, with every
    missing input, unless allow_missing."""
    names = PLACE.findall(template)
    unknown = [name for name in names if name not in SECTIONS]
    if unknown or sorted(names) != sorted(SECTIONS):
        raise Garbled(f"the template's sections are {', '.join(names)}; expected each of {', '.join(SECTIONS)} once")
    curves, texts, missing = {}, {}, []
    for name in names:
        mine = {}
        try:
            texts[name] = SECTIONS[name](inputs, mine)
        except Missing as error:
            if str(error) not in missing:
                missing.append(str(error))
            texts[name] = f"*Not filled: {error}.*"
            continue
        curves.update(mine)
    if missing and not allow_missing:
        raise Missing("\n".join(missing))
    title, _, body = PLACE.sub(lambda match: texts[match[1]], template).partition("\n")
    head = ["<!-- Generated by `make datasheet` (kamsa/datasheet.py) from docs/datasheet.in.md and the results "
            "that it names; do not edit: edit the template or the generator. -->", "", title, "",
            "*Generated by `make datasheet` (kamsa/datasheet.py) from docs/datasheet.in.md and the results named "
            "in each section; do not edit.*", ""]
    if missing:
        head += ["**Incomplete:** made with `ALLOW_MISSING=1`; these inputs were missing:", ""]
        head += [f"- {line}" for line in missing] + [""]
    return "\n".join(head) + body, curves, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="docs/datasheet.md and its curves from recorded results")
    parser.add_argument("--results", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--mc", default=str(ROOT / "build" / "mc"))
    parser.add_argument("--tdec", default=str(ROOT / "build" / "tdec"))
    parser.add_argument("--phases", default=str(ROOT / "build" / "ripple_phases"))
    parser.add_argument("--ripple-run", default="tt*1.11*sample_1", help="the ripple run folder's name (a glob)")
    parser.add_argument("--signoff", default=str(ROOT / "signoff"),
                        help="the folder of the sign-off's configurations and its pending list")
    parser.add_argument("--template", default=str(ROOT / "docs" / "datasheet.in.md"))
    parser.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    parser.add_argument("--allow-missing", action="store_true",
                        help="write the datasheet with each section whose input is missing marked as such")
    args = parser.parse_args(argv)
    try:
        template = need(args.template, "the datasheet's template").read_text()
        text, curves, missing = build(template, Inputs(args), args.allow_missing)
    except Missing as error:
        for line in str(error).split("\n"):
            print(f"make datasheet: missing input: {line}", file=sys.stderr)
        return 1
    except (Garbled, waves.WaveError) as error:
        print(f"make datasheet: garbled input: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    for old in out.parent.glob("ds_*.png"):
        if old.name not in curves:
            old.unlink()            # a curve whose input was missing is not left from an earlier run
    for name, data in curves.items():
        (out.parent / name).write_bytes(data)
    out.write_text(text)
    print(f"make datasheet: wrote {shown(out)} and {len(curves)} curves"
          + (f"; {len(missing)} inputs missing (ALLOW_MISSING)" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
