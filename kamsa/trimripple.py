"""Trim error under supply ripple: benches/trimripple.sp at codes 0, 9 and 31, in the vote and the read.

The bench (see its header) cancels a fixed bench current of n LSB into the folding node FP with the DAC
at code -n, then puts a 60 mVpp, 33 MHz square ripple on VDD and prints the input-referred error at 20
strobe instants, e1_uv .. e20_uv. The bench current stands in for the sinks' mismatch, which does not
move with VDD; what the DAC's current and its loads do under the ripple is then the error. At n = 0
the column is symmetric, so its errors are the preamplifier's own; this module subtracts them, strobe by
strobe, from the errors at n = 9 and n = 31 of the same mode:

    err(n) = max over k of |e_k(n) - e_k(0)|            (uV, input-referred)
    err_per_lsb(n) = err(n) / n

It also prints the pair's transconductance as the column sees it (gm = gain / transresistance from FP,
both at code 0; gm/ID = gm / 2 uA, one side's current) and one LSB input-referred at each code.

    python -m kamsa.trimripple [--corner tt] [--codes 0,9,31] [--modes vote,read] [--jobs 2]
                               [--trimdac FILE] [--out build/trimripple]

--trimdac runs the bench with another netlist of kamsa_trimdac (for a before/after record); the
deck's copy in the run folder names it. Every figure that the bench must print is checked: a failed
run, a missing or repeated e_k, a gain that is not positive, or a bench current far from n LSB fails the
whole command (exit 1). The results go to OUT/trimripple.csv and are printed as name = value lines.
"""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kamsa import spice

DECK = spice.ROOT / "benches" / "trimripple.sp"
STROBES = 20
MODES = {"vote": 1, "read": 0}
LSB_NA = (8.0, 30.0)  # a bench current outside this range per LSB means a wrong code or sign


class RippleError(RuntimeError):
    """A run or a log that cannot give a trustworthy error figure."""


def single(found, name):
    """The one finite value of a figure in {name: [values]}; anything else raises RippleError."""
    values = found.get(name)
    if not values:
        raise RippleError(f"the bench printed no {name}")
    if len(values) != 1:
        raise RippleError(f"the bench printed {name} {len(values)} times")
    if not math.isfinite(values[0]):
        raise RippleError(f"{name} = {values[0]}")
    return values[0]


def strobe_errors(found, code):
    """(gain, [e1 .. e20] in uV) from one run's figures, checked against its code."""
    gain = single(found, "gain")
    if not gain > 0:
        raise RippleError(f"gain = {gain:g}: the preamplifier does not amplify, or its sign is swapped")
    errors = [single(found, f"e{k}_uv") for k in range(1, STROBES + 1)]
    current = single(found, "imis_na")
    if code == 0:
        if abs(current) > 1e-6:
            raise RippleError(f"code 0 with a bench current of {current:g} nA")
    elif not LSB_NA[0] <= current / code <= LSB_NA[1]:
        raise RippleError(f"code {code}: bench current {current:g} nA is {current / code:g} nA an LSB, "
                          f"outside {LSB_NA[0]:g} .. {LSB_NA[1]:g}: wrong code or sign")
    return gain, errors


def code_error(errors, reference):
    """max |e_k - e_k(0)| (uV) over the strobes, and the strobe (1-based) where it occurs."""
    if len(errors) != STROBES or len(reference) != STROBES:
        raise RippleError(f"need {STROBES} strobe errors for the code and for code 0")
    diffs = [abs(a - b) for a, b in zip(errors, reference)]
    worst = max(range(STROBES), key=lambda k: diffs[k])
    return diffs[worst], worst + 1


def deck_for(trimdac, folder):
    """The bench, or a copy in folder that includes another kamsa_trimdac netlist."""
    if trimdac is None:
        return DECK
    path = Path(trimdac).resolve()
    if not path.is_file():
        raise RippleError(f"no netlist {trimdac}")
    text = DECK.read_text()
    line = ".include $ROOT/circuits/kamsa_trimdac.spice"
    if line not in text:
        raise RippleError(f"{DECK.name} no longer includes the trim DAC as '{line}'")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / DECK.name
    copy.write_text(text.replace(line, f".include {path}"))
    return copy


def run_one(deck, where, out, mode, code):
    name = f"{mode}-n{code}"
    text = spice.run(deck, where, Path(out) / name, params=[("n", code), ("cal", MODES[mode])],
                     expected=("gain", "imis_na", "err_max_uv", "gm_us") + (("lsb_in_uv",) if code else ()))
    found = spice.figures(text)
    gain, errors = strobe_errors(found, code)
    extra = {"gm_us": single(found, "gm_us")}
    if code:
        extra["lsb_in_uv"] = single(found, "lsb_in_uv")
    return gain, errors, extra


def measure(deck, where, out, codes, modes, jobs):
    """{(mode, code): (gain, errors)} from every run; a failure anywhere raises."""
    tasks = [(mode, code) for mode in modes for code in codes]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        results = list(pool.map(lambda task: run_one(deck, where, out, *task), tasks))
    return dict(zip(tasks, results))


def table(results, codes, modes):
    """Rows (mode, code, gain, err_uv, err_per_lsb_uv, strobe) with code 0's errors subtracted."""
    rows = []
    for mode in modes:
        reference = results[(mode, 0)][1]
        for code in codes:
            gain, errors = results[(mode, code)][:2]
            if code == 0:
                # the preamplifier's own error, the reference of the other codes
                err, strobe = code_error(errors, [0.0] * STROBES)
            else:
                err, strobe = code_error(errors, reference)
            rows.append((mode, code, gain, err, err / code if code else float("nan"), strobe))
    return rows


def codes_list(text):
    codes = sorted({int(part) for part in re.split(r"[,\s]+", text.strip()) if part})
    if not codes or codes[0] != 0 or any(code < 0 or code > 31 for code in codes):
        raise ValueError(f"codes {text!r}: give 0 (the reference) and codes up to 31")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default="0,9,31")
    parser.add_argument("--modes", default="vote,read")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--trimdac")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "trimripple"))
    args = parser.parse_args(argv)
    try:
        codes = codes_list(args.codes)
        modes = [mode.strip() for mode in args.modes.split(",") if mode.strip()]
        if not modes or any(mode not in MODES for mode in modes):
            raise ValueError(f"modes {args.modes!r}: choose from {', '.join(MODES)}")
        where = spice.corner(args.corner)
        out = Path(args.out)
        deck = deck_for(args.trimdac, out / "deck")
        results = measure(deck, where, out, codes, modes, args.jobs)
        rows = table(results, codes, modes)
    except (spice.SimError, RippleError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(out / "trimripple.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("mode", "code", "gain", "err_uv", "err_per_lsb_uv", "worst_strobe"))
        for mode, code, gain, err, per_lsb, strobe in rows:
            writer.writerow((mode, code, f"{gain:.4f}", f"{err:.2f}", "" if code == 0 else f"{per_lsb:.3f}", strobe))
    gm = results[(modes[0], 0)][2]["gm_us"]
    netlist = args.trimdac or "circuits/kamsa_trimdac.spice"
    print(f"# trimripple at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C; "
          f"60 mVpp 33 MHz ripple; trim DAC {netlist}; schematic netlists; runs in {out}")
    print(f"gain = {rows[0][2]:.4f}")
    print(f"pair_gm_us = {gm:.3f}")
    print(f"pair_gm_id = {gm / 2.0:.2f}")
    for code in codes[1:]:
        print(f"lsb_in_c{code}_uv = {results[(modes[0], code)][2]['lsb_in_uv']:.1f}")
    for mode, code, gain, err, per_lsb, strobe in rows:
        if not code:
            print(f"err_{mode}_c0_own_uv = {err:.3f}")
        else:
            print(f"err_{mode}_c{code}_uv = {err:.2f}")
            print(f"err_{mode}_c{code}_per_lsb_uv = {per_lsb:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
