"""The offset and psrr benches: the FSM's calibration, then trip points on slow ramps at the held code.

Each is a command bench of sign-off: one run per corner and mismatch sample. A run
1. calibrates the column with the FSM from VDD = 0 (benches/cal.sp) and reads the code that it set;
2. holds that code on the column's pins and ramps the input difference across the trip point that the
   code predicts (zero), 0.05 mV a strobe over +-1.3 mV (benches/trip.sp), at each condition;
3. finds each trip point with kamsa.offset, from the waveforms that ngspice wrote; a ramp that misses
   the trip point is run again over +-8 mV at 0.2 mV a strobe.

    offset   trips at common modes 0, 0.175 and 0.35 V (supply {vdd}); and the raw offset: code 0, 0.15 V
             prints vos_cal_mv (worst |offset| of the three), vos_cm0_mv, vos_cm175_mv, vos_cm350_mv,
             vos_raw_mv, code
    psrr     trips at two DC supplies 60 mV apart inside the range (0.15 V), each refined by a fine ramp
             (2 uV a strobe) across the band of unsteady decisions that the coarse ramp saw and one coarse
             step on each side (DR7), run again wider while it does not end in steady decisions at both
             ends; prints psrr_db, dvos_mv, code.
             A change below the 2 uV resolution prints the bound that it gives (as_printed in the bench).

Numerics: gear at reltol 1e-4 and the default chgtol; the fine ramps at chgtol 1e-15, which their 2 uV
resolution needs. A deck that stops with "timestep too small" (some mismatch samples do, as a code
changes) is run again once with chgtol 1e-16, and the bench's output says so.

Under sign-off the decks include $SIGNOFF_HEADER (models, seed, temperature, supply) and
$SIGNOFF_NETLIST (the cells), and run in $SIGNOFF_DIR. Outside it (python -m kamsa.trim offset --corner tt
[--seed N]) the same decks take kamsa.spice's header and the schematics in circuits/.
The offset of the path is minus its trip point (offset.py): an offset of +x mV makes the path read 1
from an input of -x mV up.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kamsa import offset, spice, waves

BENCHES = spice.ROOT / "benches"
CELLS = ["kamsa_bias", "kamsa_preamp", "kamsa_trimdac", "kamsa_calsw", "kamsa_latch"]
T0, PERIOD, SWITCH = 10e-9, 50e-9, 2e-9
SETTLE = 0.5e-6          # op and bias settling before the first ramp
LEAD = 6                 # strobes at each ramp's first value before it is read (CM change, settling)
FINE, COARSE, WIDE = 2e-6, 50e-6, 200e-6
SPAN, WIDE_SPAN = 1.3e-3, 8e-3
RESOLUTION = FINE
LSB = 0.25e-3            # the design's trim step, input-referred, at 27 C
FINE_CHGTOL = "1e-15"    # the fine ramps' charge tolerance (refined, below)
STEADY = 5               # a fine ramp must end in this many steady decisions at each end
WIDEN = 3                # at most this many wider reruns of a fine ramp


class BenchError(RuntimeError):
    """A simulation failed, or its output can't be read: the bench has no figure."""


class Setup:
    """Where a run's decks come from: sign-off's header and netlist, or this project's own."""

    def __init__(self, folder, header, netlist, vdd, stdcells):
        self.folder, self.header, self.netlist, self.vdd, self.stdcells = Path(folder), header, netlist, vdd, stdcells
        self.count = 0

    @classmethod
    def from_signoff(cls):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   float(os.environ["SIGNOFF_VDD"]), spice.stdcells())

    @classmethod
    def standalone(cls, corner, seed, folder, vdd=None):
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        where = spice.corner(corner, vdd)
        (folder / "header.spice").write_text(spice.header(where, seed))
        cells = "\n".join((spice.ROOT / "circuits" / f"{name}.spice").read_text() for name in CELLS)
        (folder / "cells.spice").write_text(cells)
        spice.spiceinit(folder)
        return cls(folder, folder / "header.spice", folder / "cells.spice", where["vdd"], spice.stdcells())

    def deck(self, template, params=(), tran=None, stim=None, chgtol=None):
        """A runnable deck from a template in benches/: the header, the cells, the column's wiring."""
        # the column's wiring in place of its file, whose includes of the leaf cells would bring the
        # schematics in beside the cells that $SIGNOFF_NETLIST gives; then the bench's own includes
        column = (spice.ROOT / "circuits" / "kamsa_col.spice").read_text()
        column = "\n".join(line for line in column.split("\n") if not line.lower().startswith(".include"))
        text, found = re.subn(r"(?m)^\.include \$ROOT/circuits/kamsa_col\.spice\s*$", lambda _: column,
                              (BENCHES / template).read_text())
        if found != 1:
            raise BenchError(f"{template}: no single .include of circuits/kamsa_col.spice")
        title, body = spice.expand(text).split("\n", 1)
        if tran:
            body, found = re.subn(r"(?m)^tran .*$", f"tran {tran}", body)
            if found != 1:
                raise BenchError(f"{template}: no single tran line to set")
        outside = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*", "", body)
        first = re.search(r"(?m)^([XxMmRrCcVvIiBbAa]\S*\s|\.include\s)", outside)
        if not first or not outside[first.start():].startswith("XCOL "):
            # ngspice draws each device's mismatch in netlist order: the column must come first, so
            # that the calibration deck and the ramp decks simulate one and the same sample
            raise BenchError(f"{template}: the column XCOL must be the deck's first instance")
        self.count += 1
        name = f"{Path(template).stem}{self.count}"
        if stim is not None:
            (self.folder / "trip_stim.spice").write_text(stim)
        head = f".include {self.header}\n.include {self.netlist}\n.include {self.stdcells}\n"
        extra = "".join(f".param {key}={value}\n" for key, value in params)
        body = re.sub(r"(?im)^\.end\s*$", "", body)
        text = f"{title}\n{head}{body}\n{extra}.end\n"
        if chgtol is not None:
            text = with_chgtol(text, chgtol, template)
        (self.folder / f"{name}.sp").write_text(text)
        return name

    def run(self, name):
        """Run a deck; one that stops with "timestep too small" is run once more with chgtol = 1e-16."""
        try:
            return self._ngspice(name)
        except Stalled as first:
            tight = tightened(self.folder / f"{name}.sp")
            # said on the bench's output, so that the run's log shows which decks needed it
            print(f"* {name}: timestep too small at the default chgtol; run again as {tight.stem} with chgtol 1e-16")
            return self._ngspice(tight.stem)        # a second stall is a BenchError too: no figure

    def _ngspice(self, name):
        env = dict(os.environ, OMP_NUM_THREADS="1")
        if "SPICE_USERINIT_DIR" not in env:
            env["SPICE_USERINIT_DIR"] = str(self.folder)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=env, capture_output=True, text=True)
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        try:
            return spice.check_log(text, returncode=done.returncode, name=f"ngspice on {self.folder / name}.sp")
        except spice.SimError as error:
            raise (Stalled if STALL.search(text) else BenchError)(str(error)) from error


class Stalled(BenchError):
    """ngspice stopped with "timestep too small"."""


STALL = re.compile(r"Timestep too small")
OPTION = re.compile(r"(?im)^\.options?\b[^\n]*$")


def with_chgtol(text, value, name="deck"):
    """A deck's text with chgtol = value on its one .option line (an earlier chgtol there is replaced)."""
    lines = OPTION.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{name}: {len(lines)} .option lines, not one, so chgtol can't be set")
    line = re.sub(r"(?i)\s+chgtol\s*=\s*\S+", "", lines[0]) + f" chgtol={value}"
    return text.replace(lines[0], line)


def tightened(path):
    """A copy of a deck (NAME_tight.sp beside it) with chgtol = 1e-16 on its .option line.

    Some mismatch samples stop with "timestep too small" at the default chgtol (1e-14 C) as a code
    changes, on the nodes between the series devices of the DAC's half unit or on the CAL pin's node; at
    1e-16 they go through, but every run takes two to three times longer, so only a deck that stopped is
    run again that way. The circuit, the sample and the stimulus are the same.
    """
    path = Path(path)
    tight = path.with_name(f"{path.stem}_tight.sp")
    tight.write_text(with_chgtol(path.read_text(), "1e-16", path.name))
    return tight


def code_bits(code, half=False):
    """The pin levels of a signed trim code (sign-magnitude; TS = 1 for a negative code)."""
    magnitude = abs(int(code))
    if magnitude > 31:
        raise ValueError(f"code {code} is outside -31 .. +31")
    params = [("c_s", int(code < 0)), ("c_h", int(half))]
    params += [(f"c_m{bit}", (magnitude >> bit) & 1) for bit in range(4, -1, -1)]
    return params


def calibrate(setup):
    """Run the FSM's calibration; returns (code, sat)."""
    found = setup.run(setup.deck("cal.sp"))
    try:
        if found["done_flag"][-1] != 1:
            raise BenchError("calibration did not finish (DONE never rose)")
        return int(round(found["code"][-1])), int(found["sat_flag"][-1])
    except KeyError as error:
        raise BenchError(f"the calibration deck printed no {error}") from None


def staircase(segments):
    """The ramp stimulus and each segment's read window.

    segments: [(common mode, [input differences])]. Returns (PWL text, [(start, stop)]): the window of a
    segment covers the STROBE edges at which its values are read, after LEAD strobes at its first value.
    """
    first_edge = math.ceil((SETTLE - T0) / PERIOD)
    levels, windows, edge = [], [], first_edge
    for common, values in segments:
        values = [values[0]] * LEAD + list(values)
        windows.append((T0 + (edge + LEAD) * PERIOD - 5e-9, T0 + (edge + len(values)) * PERIOD - 5e-9))
        levels += [(common, value) for value in values]
        edge += len(values)
    stop = T0 + edge * PERIOD + 5e-9

    def lines(common, value):
        # the lower line at the common mode (not below 0 V), the upper one |value| above it
        return (common + max(value, 0.0), common + max(-value, 0.0))

    rows = {0: [], 1: []}
    for n, (common, value) in enumerate(levels):
        when = 0.0 if n == 0 else T0 + (first_edge + n - 1) * PERIOD + SWITCH
        for index in (0, 1):
            level = lines(common, value)[index]
            if n == 0:
                rows[index].append((0.0, level))
            elif level != rows[index][-1][1]:
                rows[index] += [(when, rows[index][-1][1]), (when + 0.1e-9, level)]
    text = []
    for source, node, index in (("VBLS", "bl_s", 0), ("VBLRS", "blr_s", 1)):
        words = " ".join(f"{t * 1e9:.8g}n {v:.9g}" for t, v in rows[index]).split(" ")
        text.append(f"{source} {node} 0 PWL(")
        text += ["+ " + " ".join(words[n:n + 12]) for n in range(0, len(words), 12)]
        text[-1] += ")"
    return "\n".join(text) + "\n", windows, stop


def ramp(center, span, step):
    count = int(round(2 * span / step)) + 1
    return [center - span + k * step for k in range(count)]


def decided(setup, code, segments, vsup, half=False, chgtol=None):
    """(input differences, decisions) of each segment of one ramp run (chgtol: for the fine ramps)."""
    stim, windows, stop = staircase(segments)
    name = setup.deck("trip.sp", params=[("vsup", vsup), *code_bits(code, half)], tran=f"1n {stop * 1e6:.6g}u", stim=stim,
                      chgtol=chgtol)
    setup.run(name)
    path = setup.folder / "trip.txt"
    renamed = setup.folder / f"{name}.txt"
    path.replace(renamed)
    try:
        return [offset.file_decisions(renamed, start, end) for start, end in windows]
    except (waves.WaveError, offset.TripError) as error:
        raise BenchError(f"{renamed.name}: {error}") from None


def trips(setup, code, segments, vsup, half=False, chgtol=None):
    """Trip points (offset.Trip) of each segment of one ramp run, or the TripError of a segment."""
    found = []
    for values, ones in decided(setup, code, segments, vsup, half, chgtol):
        try:
            found.append(offset.trip(values, ones))
        except offset.TripError as error:
            found.append(error)
    return found


def trip_with_fallback(setup, code, common, vsup, center=0.0):
    """One trip point: the coarse ramp, and the wide one if the coarse ramp misses it."""
    result = trips(setup, code, [(common, ramp(center, SPAN, COARSE))], vsup)[0]
    if isinstance(result, offset.Trip):
        return result
    result = trips(setup, code, [(common, ramp(center, WIDE_SPAN, WIDE))], vsup)[0]
    if isinstance(result, offset.Trip):
        return result
    return None


def offset_bench(setup):
    code, sat = calibrate(setup)
    print(f"code = {code}")
    print(f"sat_flag = {sat}")
    commons = (0.0, 0.175, 0.35)
    results = trips(setup, code, [(common, ramp(0.0, SPAN, COARSE)) for common in commons], setup.vdd)
    worst = 0.0
    for common, result in zip(commons, results):
        if not isinstance(result, offset.Trip):
            result = trip_with_fallback(setup, code, common, setup.vdd)
        if result is None:
            # beyond the wide ramp: print its edge, a bound that fails the row
            value = WIDE_SPAN * 1e3
            print(f"* no trip point within +-{WIDE_SPAN * 1e3:g} mV at {common:g} V: the bound is printed")
        else:
            value = abs(result.offset) * 1e3
        print(f"vos_cm{int(round(common * 1000))}_mv = {value:.5g}")
        worst = max(worst, value)
    print(f"vos_cal_mv = {worst:.5g}")
    # the raw trip point lies where the code puts it: code x LSB (0.25 mV at 27 C)
    raw = trip_with_fallback(setup, 0, 0.15, setup.vdd, center=code * LSB)
    if raw is None:
        print(f"* no raw trip point within +-{WIDE_SPAN * 1e3:g} mV: the bound is printed")
    print(f"vos_raw_mv = {(abs(raw.offset) * 1e3 if raw else WIDE_SPAN * 1e3):.5g}")
    return 0


def steady_ends(values, ones, count=STEADY):
    """(low end steady, high end steady): the `count` lowest decisions of a ramp all 0, the highest all 1."""
    values, ones = np.asarray(values, dtype=float), np.asarray(ones, dtype=bool)
    if values.size != ones.size or values.size < 2 * count:
        raise BenchError(f"{values.size} decisions on the fine ramp: too few to see {count} steady ones at each end")
    ones = ones[np.argsort(values, kind="stable")]
    return (not ones[:count].any()), bool(ones[-count:].all())


def refined(setup, code, vsup):
    """A trip point refined to 2 uV: the coarse ramp, then a fine ramp across its band of unsteady decisions."""
    coarse = trip_with_fallback(setup, code, 0.15, vsup)
    if coarse is None:
        raise BenchError(f"no trip point within +-{WIDE_SPAN * 1e3:g} mV at {vsup:g} V")
    # A path with decision memory alternates 1, 0, 1, 0 over a band around its trip point (about 50 uV
    # wide at tt, over 100 uV at fast and 1.32 V). The fine ramp spans the whole band that the coarse
    # ramp saw, from its lowest 1 to its highest 0, and one coarse step beyond each end. The band on a
    # fine ramp can reach further than the coarse ramp showed (slow sample 3 at 1.14 V: a clean step
    # from -250 to -200 uV on the coarse ramp, alternation from -212 uV past -150 uV on the fine one), so
    # a fine ramp that does not end in STEADY steady decisions at each end is run again, two coarse
    # steps wider on each unsteady side, up to WIDEN times.
    low = min(coarse.low, coarse.first_one) - COARSE
    high = max(coarse.high, coarse.last_zero) + COARSE
    for _ in range(WIDEN + 1):
        # chgtol 1e-15 on the fine ramp: at the default (1e-14 C) one tt sample's fine trip point lay
        # 14 uV from the one at 1e-16; at 1e-15 it lay 2 uV (one fine step) away, in 224 s against 317 s
        values, ones = decided(setup, code, [(0.15, ramp((low + high) / 2, (high - low) / 2, FINE))], vsup,
                               chgtol=FINE_CHGTOL)[0]
        low_steady, high_steady = steady_ends(values, ones)
        if low_steady and high_steady:
            try:
                return offset.trip(values, ones)
            except offset.TripError as error:
                raise BenchError(f"the fine ramp missed the trip point at {vsup:g} V: {error}") from None
        print(f"* the fine ramp at {vsup:g} V from {low * 1e6:.0f} to {high * 1e6:.0f} uV ends in unsteady decisions:"
              " run again wider")
        low -= 0 if low_steady else 2 * COARSE
        high += 0 if high_steady else 2 * COARSE
    raise BenchError(f"the fine ramp at {vsup:g} V found no steady decisions at its ends after {WIDEN} widenings")


def supplies(vdd):
    """Two DC supplies 60 mV apart inside 1.08 .. 1.32 V, around the corner's."""
    low = min(max(vdd - 0.03, 1.08), 1.26)
    return round(low, 4), round(low + 0.06, 4)


def psrr_figure(offset_low, offset_high, supply_step):
    """(psrr_db, change of offset, True when the change is below the resolution and psrr_db its bound)."""
    if supply_step <= 0:
        raise ValueError("the supply step must be positive")
    change = offset_high - offset_low
    bound = abs(change) < RESOLUTION
    return 20 * math.log10(supply_step / max(abs(change), RESOLUTION)), change, bound


def psrr_bench(setup):
    code, _sat = calibrate(setup)
    print(f"code = {code}")
    low, high = supplies(setup.vdd)
    first, second = refined(setup, code, low), refined(setup, code, high)
    value, change, bound = psrr_figure(first.offset, second.offset, high - low)
    print(f"vos_lo_mv = {first.offset * 1e3:.6g}")
    print(f"vos_hi_mv = {second.offset * 1e3:.6g}")
    print(f"dvos_mv = {change * 1e3:.6g}")
    if bound:
        print(f"* the change is below the {RESOLUTION * 1e6:g} uV resolution: psrr_db is the bound it gives")
    print(f"psrr_db = {value:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset and psrr command benches")
    parser.add_argument("bench", choices=("offset", "psrr"))
    parser.add_argument("--corner", default="tt", help="outside sign-off: the corner")
    parser.add_argument("--seed", type=int, help="outside sign-off: a mismatch sample")
    parser.add_argument("--out", help="outside sign-off: the run folder")
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_DIR"):
            setup = Setup.from_signoff()
        else:
            folder = args.out or spice.ROOT / "build" / "sim" / (f"{args.bench}-{args.corner}" + (f"-s{args.seed}" if args.seed else ""))
            setup = Setup.standalone(args.corner, args.seed, folder)
        return (offset_bench if args.bench == "offset" else psrr_bench)(setup)
    except (BenchError, spice.SimError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
