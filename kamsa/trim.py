"""The offset and lsb benches: the FSM's calibration, then trip-point searches, in one ngspice run.

Each is a command bench of sign-off: one run per corner and mismatch sample, and each run is ONE ngspice
process (pipe mode) on benches/trip.sp, so that calibration and every trip point see one and the same
mismatch sample (ngspice keeps a run's draws; nothing is shared through the netlist's order). A run
1. calibrates the column with the FSM from VDD = 0, in a transient of its own that stops at DONE's rise,
   and reads the code;
2. then, for each search's common mode (and supply, and held code), starts a transient of its own from
   its operating point with VDD at its DC value, the code held on the pins (the FSM's clock stopped) and
   the bitlines at the search's first input, so that the search begins in the column's settled state
   (Searcher.begin says why), and drives one read a strobe: it pauses 2 ns after each rising STROBE
   edge, reads the decision that DOUT held 1 ns before that edge, and sets the bitlines for the read at
   the next edge with `alter` (each input holds for 48 ns before its edge, as the path's reads);
3. finds each trip point by bisection (Searcher.side), from below and from above: each trial read
   follows a context read on its side (below the bracket, decided 0, for the trip point approached from
   below; above it, decided 1, from above), so that the decision before the trial is known and the input
   step into it small. The offset at a common mode is that of the worse direction (a read that follows
   a decision of either side meets its own trip point); the band of decision memory is the two trip
   points' distance (hysteresis, or a band of alternating decisions). About 40 reads a trip point at
   5 uV, against some 60 strobes of a 50 uV ramp;
4. writes the waveforms of each searches' transient (trip_1.txt, trip_2.txt, ...) and reads every
   decision again from them with kamsa.offset; a decision that differs from the one the search used
   fails the run.

    offset   trip points at common modes 0, 0.175 and 0.35 V at the calibrated code (5 uV), from below
             and from above, and the raw offset: code 0 held, 0.15 V (20 uV, approached from below
             only: a reported figure). Then the supply rejection (the locked row psrr): the calibrated
             code held again, at a DC supply 60 mV from the corner's, inside 1.08 .. 1.32 V (up, or
             down from above 1.26 V), each common mode's trip point is searched again from below around
             its earlier value (5 uV), each in a transient of its own; CM 0 is searched once more at
             once and must agree with its first search within 2 steps (the state that the searches
             begin in is settled), and the supply's mean over the searches must lie within 1 mV of its
             set value (R11), or no psrr figure is printed (and the row fails for want of it).
             Prints vos_cal_mv (the worst |offset| of the three common modes and two directions),
             vos_cm0_mv, vos_cm175_mv, vos_cm350_mv, trip_cmN_below_uv and trip_cmN_above_uv, band_uv
             (the widest band of the three), vos_raw_mv, code, sat_flag, t_done_us, the margins of DR4,
             psrr_cmN_db and dvos_cmN_mv at each common mode, psrr_db (the worst of the three),
             vdd_step_v and psrr_settle_uv. A change below the 5 uV resolution prints the bound that it
             gives, 81.6 dB (DR7; as_printed).
    lsb      the trim step: codes -1, 0 and +1 held, 0.15 V (5 uV); prints lsb_mv (half the
             distance of the trip points at -1 and +1), lsb_neg_mv, lsb_pos_mv

A planted offset (sign-off's at = {plant_lsb = [...]}, SIGNOFF_PLANT_LSB; --plant outside it) is a DC
current out of the folding node FP of plant_lsb DAC units (UNIT_NA at the corner's process): the
calibration must then end near code plant_lsb. It is set on the bench's own source IPLANT, never in the
product's netlists.

Numerics: gear, KLU, the default chgtol, steps of at most 5 ns. The calibration's transient runs at trtol
5 and reltol 1e-3 (CAL_XTRTOL, CAL_RELTOL: the numerics of the ripple and shift decks, whose reads are
right at mV of margin); the searches' transient at trtol 1 (ngspice's own for a circuit with XSPICE
devices, the trip deck's `set xtrtol`: at 5 the band read 20 uV narrower on one sample) and reltol 1e-4
(the band of decision memory reads wider at 1e-3). A run that stops with "timestep too small" is run
again, whole, with steps of at most 1 ns, then with both transients at trtol 1, then also with steps of
at most 4 ns, then at chgtol 1e-16 instead (about four times the time points); the bench's output says
which. The batch decks of
Setup.run (ripple, shift) keep their decks' trtol 5 and take the whole of RETRIES.

Under sign-off the deck includes $SIGNOFF_HEADER (models, seed, temperature, supply) and
$SIGNOFF_NETLIST (the cells), and runs in $SIGNOFF_DIR. Outside it (python -m kamsa.trim offset --corner tt
[--seed N]) it takes kamsa.spice's header and the schematics in circuits/.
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

from kamsa import offset, spice, waves

BENCHES = spice.ROOT / "benches"
CELLS = ["kamsa_bias", "kamsa_preamp", "kamsa_trimdac", "kamsa_calsw", "kamsa_latch"]
T0, PERIOD = 10e-9, 50e-9
PAUSE = 2e-9             # the pause after each rising STROBE edge, where the next input is set
CAL_END = 6.5e-6         # calibration must have ended by then (95 strobes from 0.9 us end at 5.66 us)
LEAD = 4                 # strobes at a search's first value before it counts (a common mode or code change)
# The calibration runs as a transient of its own, up to DONE's rise, at these numerics on a run's first
# attempt (those of the ripple and shift decks, whose reads are right at mV of margin); the searches then
# run in transients of their own in the same process (the same mismatch sample), each from its operating
# point with VDD at its DC value and the code held, at the trip deck's own trtol 1 and the bench's reltol.
CAL_XTRTOL, CAL_RELTOL = "5", "1e-3"
MAX_STEP = "5n"          # the largest time step: at 1 ns (tt, sample 1) the same figures, 8 % slower
# A stalled run ("timestep too small") is run again whole with each of these in turn: (name of the deck's
# copy, trtol for the deck's `set xtrtol` or None to keep the run's own, largest time step or None for the
# run's own, chgtol or None for the default). First the run's own trtol with steps of at most 1 ns: in the
# whole CI run of the 5 ns cap, 5 of 30 ripple runs stalled at trtol 5 (at 0.63 to 10.31 us), and three
# of them run again at trtol 5 with 1 ns steps passed (docs/failures.md); then trtol 1, then also 4 ns
# steps, then chgtol 1e-16. The ripple and shift decks' first runs take trtol 5 (the path at slow,
# extracted core, stalled at trtol 7 and passed at 5, 3 and 1); the trip deck's calibration takes trtol
# 5 and its searches the deck's trtol 1, and a retry with a trtol runs both at it. At trtol 1, slow
# sample 1 of the offset bench stalled at 2.01 us (in a calibration), passed with 4 ns steps at the same
# cost, and at chgtol 1e-16 with four times the time points (docs/failures.md). Both the trip runs
# (run_bench) and the batch decks (Setup.run) take them from here.
RETRIES = (("fine", None, "1n", None), ("trtol", "1", None, None), ("step", "1", "4n", None),
           ("tight", "1", None, "1e-16"))
RELTOL = {"offset": "1e-4", "lsb": "1e-4"}
LSB = 0.26e-3            # the trim step at typical, input-referred (python -m kamsa.trim lsb, no mismatch)
UNIT_NA = {"tt": 14.9, "ss": 13.9, "ff": 16.2, "sf": 14.9, "fs": 14.9}   # DAC unit, nA (benches/dac.sp)
# Searches: a bracket of guess +- WIDTH halved down to the step (a power of 2 of it, so that every
# trial lies on the step's grid), moved outward when the trip point lies beyond it.
OFFSET_STEP, OFFSET_WIDTH = 5e-6, 5e-6 * 2 ** 6           # +-0.32 mV to 5 uV: 7 halvings
RAW_STEP, RAW_WIDTH = 20e-6, 20e-6 * 2 ** 5               # +-0.64 mV to 20 uV: 6 halvings
NEXT_WIDTH = OFFSET_STEP * 2 ** 4   # the next common mode's: +-80 uV around the last one's trip point: 4 halvings
ABOVE_SPAN = 8                      # from above: +-8 steps (+-40 uV) around the trip point from below
CONTEXT_OUT = 4                     # a side's context reads lie at least 4 steps (20 uV) beyond its bracket
PSRR_WIDTH = OFFSET_STEP * 2 ** 4   # psrr's searches after the supply step: +-80 uV around the earlier trip point
RESOLUTION = OFFSET_STEP     # a change of trip point below this is below the searches' resolution (DR7)
SUPPLY_STEP = 0.06           # psrr: the supply steps by 60 mV inside the range
SETTLE_STEPS = 2             # psrr: the repeated search may differ from the first by at most 2 steps
COMMONS = (0.0, 0.175, 0.35)
REACH = 8e-3             # a search gives up beyond +-8 mV of its first guess


class BenchError(RuntimeError):
    """A simulation failed, or its output can't be read: the bench has no figure."""


class Setup:
    """Where a run's decks come from: sign-off's header and netlist, or this project's own."""

    def __init__(self, folder, header, netlist, vdd, stdcells, process="tt", plant=0.0):
        self.folder, self.header, self.netlist, self.vdd, self.stdcells = Path(folder), header, netlist, vdd, stdcells
        self.process, self.plant = process, float(plant)
        self.count = 0

    @classmethod
    def from_signoff(cls):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        return cls(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   float(os.environ["SIGNOFF_VDD"]), spice.stdcells(), os.environ["SIGNOFF_PROCESS"],
                   planted(os.environ.get("SIGNOFF_PLANT_LSB", os.environ.get("SIGNOFF_plant_lsb", "0"))))

    @classmethod
    def standalone(cls, corner, seed, folder, vdd=None, plant=0.0):
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        where = spice.corner(corner, vdd)
        (folder / "header.spice").write_text(spice.header(where, seed))
        cells = "\n".join((spice.ROOT / "circuits" / f"{name}.spice").read_text() for name in CELLS)
        (folder / "cells.spice").write_text(cells)
        spice.spiceinit(folder)
        return cls(folder, folder / "header.spice", folder / "cells.spice", where["vdd"], spice.stdcells(),
                   where["process"], plant)

    @property
    def plant_amps(self):
        """The planted current out of FP, A: plant x the DAC's unit current at this process."""
        if self.process not in UNIT_NA:
            raise BenchError(f"no DAC unit current known for the process {self.process!r}")
        return self.plant * UNIT_NA[self.process] * 1e-9

    def plant_lines(self):
        """The element line of a planted offset, for the decks that have no IPLANT of their own."""
        return [f"IPLANT xcol.fp 0 DC {self.plant_amps:.6g}"] if self.plant else []

    def deck(self, template, params=(), lines=(), chgtol=None, reltol=None, xtrtol=None):
        """A runnable deck from a template in benches/: the header, the cells, the column's wiring, and
        extra .params and element lines (a planted offset's source) before its .end."""
        # the column's wiring in place of its file, whose includes of the leaf cells would bring the
        # schematics in beside the cells that $SIGNOFF_NETLIST gives; then the bench's own includes
        column = (spice.ROOT / "circuits" / "kamsa_col.spice").read_text()
        column = "\n".join(line for line in column.split("\n") if not line.lower().startswith(".include"))
        text, found = re.subn(r"(?m)^\.include \$ROOT/circuits/kamsa_col\.spice\s*$", lambda _: column,
                              (BENCHES / template).read_text())
        if found != 1:
            raise BenchError(f"{template}: no single .include of circuits/kamsa_col.spice")
        title, body = spice.expand(text).split("\n", 1)
        self.count += 1
        name = f"{Path(template).stem}{self.count}"
        head = f".include {self.header}\n.include {self.netlist}\n.include {self.stdcells}\n"
        extra = "".join(f".param {key}={value}\n" for key, value in params) + "".join(f"{line}\n" for line in lines)
        body = re.sub(r"(?im)^\.end\s*$", "", body)
        text = f"{title}\n{head}{body}\n{extra}.end\n"
        if chgtol is not None:
            text = with_option(text, "chgtol", chgtol, template)
        if reltol is not None:
            text = with_option(text, "reltol", reltol, template)
        if xtrtol is not None:
            text = with_xtrtol(text, xtrtol, template)
        (self.folder / f"{name}.sp").write_text(text)
        return name

    def run(self, name):
        """Run a deck; one that stops with "timestep too small" is run again with each of RETRIES in turn
        (NAME_fine.sp: its own trtol with steps of at most 1 ns; NAME_trtol.sp: trtol 1; NAME_step.sp:
        also steps of at most 4 ns; then NAME_tight.sp: the first deck's steps at trtol 1 and chgtol
        1e-16, about four times the time points). A stall of the last is a BenchError too: no figure."""
        path, tried = self.folder / f"{name}.sp", name
        for suffix, xtrtol, step, chgtol in RETRIES:
            try:
                return self._ngspice(tried)
            except Stalled:
                again = retried(path, suffix, xtrtol, step, chgtol)
                # said on the bench's output, so that the run's log shows which decks needed it
                print(f"* {tried}: timestep too small; run again as {again.stem} with {numerics(xtrtol, step, chgtol)}")
                tried = again.stem
        return self._ngspice(tried)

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


def with_option(text, key, value, name="deck"):
    """A deck's text with key = value on its one .option line (an earlier value of key there is replaced)."""
    lines = OPTION.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{name}: {len(lines)} .option lines, not one, so {key} can't be set")
    line = re.sub(rf"(?i)\s+{key}\s*=\s*\S+", "", lines[0]) + f" {key}={value}"
    return text.replace(lines[0], line)


TRAN = re.compile(r"(?im)^([ \t]*tran[ \t]+\S+[ \t]+\S+)(?:[ \t]+\S+[ \t]+\S+)?[ \t]*$")


def with_max_step(text, value, name="deck"):
    """A deck's text with its one `tran STEP STOP` line given the largest step value (start time 0)."""
    lines = TRAN.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{name}: {len(lines)} tran lines, not one, so the largest step can't be set")
    return TRAN.sub(lambda match: f"{match.group(1)} 0 {value}", text)


XTRTOL = re.compile(r"(?im)^set xtrtol\s*=\s*\S+[ \t]*$")


def with_xtrtol(text, value, name="deck"):
    """A deck's text with its one `set xtrtol=N` line (the trtol of a circuit with XSPICE devices) at value."""
    lines = XTRTOL.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{name}: {len(lines)} 'set xtrtol' lines, not one, so trtol can't be set")
    return XTRTOL.sub(f"set xtrtol={value}", text)


def numerics(xtrtol, step, chgtol):
    """How a retry's numerics differ from the first run's, in words."""
    return " and ".join(([f"trtol {xtrtol}"] if xtrtol else []) + ([f"steps of at most {step}"] if step else [])
                        + ([f"chgtol {chgtol}"] if chgtol else []))


def retried(path, suffix, xtrtol=None, step=None, chgtol=None):
    """A copy of a deck (NAME_SUFFIX.sp beside it) with another trtol, largest time step and/or chgtol.

    Some mismatch samples stop with "timestep too small" at a STROBE edge, a breakpoint (a stall seen
    at 2.01 us in a calibration, one at 10.81 us in a ripple run): which step pattern reaches the edge
    decides it, so another largest step passes at no cost; chgtol = 1e-16 (from the default 1e-14 C)
    passes too, at about four times the time points. The circuit, the sample and the stimulus are the
    same."""
    path = Path(path)
    text = path.read_text()
    if xtrtol is not None:
        text = with_xtrtol(text, xtrtol, path.name)
    if step is not None:
        text = with_max_step(text, step, path.name)
    if chgtol is not None:
        text = with_option(text, "chgtol", chgtol, path.name)
    copy = path.with_name(f"{path.stem}_{suffix}.sp")
    copy.write_text(text)
    return copy




def planted(text):
    """A planted offset in DAC units from its text (sign-off's SIGNOFF_PLANT_LSB), within the DAC's range."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"a planted offset must be a number of DAC units, not {text!r}") from None
    if not math.isfinite(value) or abs(value) > 40:
        raise BenchError(f"a planted offset of {value:g} units lies outside -40 .. +40")
    return value


def code_bits(code, half=False):
    """The pin levels of a signed trim code (sign-magnitude; TS = 1 for a negative code)."""
    magnitude = abs(int(code))
    if magnitude > 31:
        raise ValueError(f"code {code} is outside -31 .. +31")
    params = [("c_s", int(code < 0)), ("c_h", int(half))]
    params += [(f"c_m{bit}", (magnitude >> bit) & 1) for bit in range(4, -1, -1)]
    return params


# The lines that a pause of the transient prints (`stop when` met, then `resume`): the pause itself is
# no fault, and nothing else is taken out of the log.
PAUSE_LINES = re.compile(r"(?m)^\s*(?:\d+: condition met: stop\s+when .*|doAnalyses: pause requested|"
                         r"(?:tran )?simulation interrupted)\s*$\n?")
MARK = "@@kamsa-trim@@"


def without_pauses(text):
    """A log's text without the lines that a `stop when` pause prints."""
    return PAUSE_LINES.sub("", text)


class Session:
    """One ngspice process in pipe mode on one deck: one mismatch sample, kept through the whole run."""

    def __init__(self, setup, name):
        self.setup, self.name, self.text = setup, name, []
        self.log = (setup.folder / f"{name}.log").open("w")       # written as the run goes
        env = dict(os.environ, OMP_NUM_THREADS="1")
        env.setdefault("SPICE_USERINIT_DIR", str(setup.folder))
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=setup.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        bufsize=1)
        self.send()

    def send(self, *commands):
        """Run commands; returns their output, or raises Stalled or BenchError on any fault in it."""
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass                 # ngspice ended: its output says why
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.text.append("".join(lines))
                self.log.write("".join(lines))
                self.close()
                raise BenchError(f"ngspice on {self.setup.folder / self.name}.sp ended early (exit code "
                                 f"{self.process.returncode}): {''.join(lines)[-300:]}")
            if line.strip() == MARK:
                break
            lines.append(line)
        out = "".join(lines)
        self.text.append(out)
        self.log.write(out)
        self.log.flush()
        faults = spice.log_faults(without_pauses(out))
        if faults:
            self.close()
            message = f"ngspice on {self.setup.folder / self.name}.sp: " + "; ".join(f"{kind}: {line}" for kind, line in faults[:4])
            raise (Stalled if STALL.search(out) else BenchError)(message)
        return out

    def close(self):
        """End the process and keep its log (NAME.log); its exit code must be 0."""
        if self.process.poll() is None:
            try:
                rest, _ = self.process.communicate("quit\n", timeout=60)
                self.text.append(rest or "")
                self.log.write(rest or "")
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.communicate()
        self.log.close()
        return self.process.returncode

    def figures(self, *commands):
        """The figures ("name = value") that commands print, their last values."""
        return {name: values[-1] for name, values in spice.figures(self.send(*commands)).items()}


class Beyond(BenchError):
    """A search found no trip point within REACH of its first guess."""


class Read:
    """One read: its STROBE edge's number, common mode, input difference, decision (None until known)."""

    __slots__ = ("edge", "common", "value", "one", "tag")

    def __init__(self, edge, common, value, tag):
        self.edge, self.common, self.value, self.one, self.tag = edge, common, value, None, tag


class Found:
    """A trip point found by Searcher.locate: from below, from above (V) and the finest step."""

    def __init__(self, below, above, step):
        self.below, self.above, self.step = below, above, step

    @property
    def trip(self):
        return 0.5 * (self.below + self.above) if self.above is not None else self.below

    @property
    def offset(self):
        return -self.trip

    @property
    def band(self):
        return abs(self.below - self.above) if self.above is not None else math.nan

    @property
    def worse(self):
        """|offset| of the worse direction of approach (V): a read that follows a decision of either side
        meets its own trip point, so the row counts the one farther from 0."""
        return max(abs(self.below), abs(self.above)) if self.above is not None else abs(self.below)


class Searcher:
    """Drives the column's reads after calibration, one a strobe, in a Session on benches/trip.sp."""

    def __init__(self, session, vdd, plant_amps=0.0, max_step=MAX_STEP, calibration=(CAL_XTRTOL, CAL_RELTOL),
                 searches=("1", "1e-4")):
        self.session, self.vdd, self.max_step = session, vdd, max_step
        self.calibration, self.searches = calibration, searches        # (trtol, reltol) of each transient
        self.reads, self.pending, self.edge = [], None, None
        self.supply, self.margins, self.waves, self.transients = vdd, {}, None, 0
        session.send("save vdd strobe dout bl_s blr_s done sat cal ts th tm4 tm3 tm2 tm1 tm0 xcol.xpa.s xcol.fp xcol.fn",
                     f"alter iplant dc = {plant_amps:.6g}")

    @staticmethod
    def edge_time(number):
        return T0 + number * PERIOD

    def calibrate(self):
        """Run from VDD = 0 to DONE's rise (the calibration's own transient, at its numerics), then start
        the searches' transient with the code that the FSM set held on the pins (its clock stopped);
        returns (code, sat, t_done_us). A calibration that does not finish by CAL_END fails."""
        trtol, reltol = self.calibration
        found = self.session.figures(
            f"set xtrtol={trtol}", f"option reltol={reltol}",
            "stop when v(done) > 0.9", f"stop when time > {CAL_END:.6g}", f"tran 1n 1m 0 {self.max_step}",
            "let last = length(time) - 1", "let tnow = time[last]", "let half = v(vdd)[last] / 2",
            "let done_flag = v(done)[last] gt half",
            "let code = (1 - 2 * (v(ts)[last] gt half)) * (16 * (v(tm4)[last] gt half) + 8 * (v(tm3)[last] gt half)"
            " + 4 * (v(tm2)[last] gt half) + 2 * (v(tm1)[last] gt half) + (v(tm0)[last] gt half))",
            "let sat_flag = v(sat)[last] gt half", "print tnow done_flag code sat_flag", "delete all")
        for key in ("tnow", "done_flag", "code", "sat_flag"):
            if key not in found:
                raise BenchError(f"the calibration printed no {key}")
        if found["done_flag"] != 1:
            raise BenchError(f"calibration did not finish by {CAL_END * 1e6:g} us (DONE never rose)")
        code = int(round(found["code"]))
        # the code on the pins from here on (the FSM's clock stopped), and the searches' numerics for the
        # transients that begin() starts
        trtol, reltol = self.searches
        self.hold_code(code)
        self.session.send(f"set xtrtol={trtol}", f"option reltol={reltol}", "delete all")
        return code, int(found["sat_flag"]), found["tnow"] * 1e6

    def begin(self, common, value):
        """A new transient of the searches, from its operating point with the bitlines already at the
        common mode `common` and the difference `value` (the first read's), VDD at self.supply as a DC value
        (the ramp's PWL made flat) and the code as held; it runs to the pause after its first STROBE edge
        (edge 0). The reads of the transient before it are checked against its waveforms first.

        Each common mode and each supply gets its own transient so that its searches start from the
        column's settled state: after a change of the input common mode within a transient, the offset
        of fast sample 3 moved by about 35 uV over the next microsecond or two, and after a 60 mV step of
        the supply by about 150 uV (docs/failures.md); a lead of strobes that long would cost more than
        the searches. The mismatch sample is the calibration's: the same process keeps its draws."""
        if self.edge is not None:
            self.write_and_check(self.waves)
        self.transients += 1
        self.reads, self.pending, self.waves = [], None, f"trip_{self.transients}.txt"
        low, high = common + max(-value, 0.0), common + max(value, 0.0)
        # `op` first: it also moves the circuit's time back to 0, so that the next `stop when time > ...`
        # is no breakpoint "in the past" of the paused transient before it
        self.session.send(f"alter vbls dc = {high:.9g}", f"alter vblrs dc = {low:.9g}",
                          f"alter @vsup[pwl] = [ 0 {self.supply:.6g} 1 {self.supply:.6g} ]", "delete all", "op")
        pause = self.edge_time(0) + PAUSE
        found = self.session.figures(f"stop when time > {pause:.9g}", f"tran 1n 1m 0 {self.max_step}",
                                     "delete all", "let tnow = time[length(time) - 1]", "print tnow")
        if "tnow" not in found or not pause <= found["tnow"] < pause + 1e-9:
            raise BenchError(f"the searches' transient did not pause just after {pause * 1e9:.6g} ns")
        self.edge = 0

    def resume_to(self, number):
        """Resume to the pause PAUSE after edge `number`; returns the decision that DOUT held 1 ns before
        that edge (the read at the edge before)."""
        pause = self.edge_time(number) + PAUSE
        held = self.edge_time(number) - 1e-9
        found = self.session.figures(
            f"stop when time > {pause:.9g}", "resume", "delete all", "let tnow = time[length(time) - 1]",
            f"meas tran held_dout find v(dout) at={held:.9g}", f"meas tran held_vdd find v(vdd) at={held:.9g}",
            "print tnow")
        for key in ("tnow", "held_dout", "held_vdd"):
            if key not in found:
                raise BenchError(f"the pause at {pause * 1e9:.6g} ns printed no {key}")
        if not pause <= found["tnow"] < pause + 1e-9:
            raise BenchError(f"the run paused at {found['tnow'] * 1e9:.6g} ns, not just after {pause * 1e9:.6g} ns")
        return found["held_dout"] > found["held_vdd"] / 2

    def step(self, common, value, tag=None):
        """Set the input of the read at the next edge, run to the pause after that edge, and return the
        read whose decision this made known (the one set one step earlier), or None."""
        low = common + max(-value, 0.0)
        high = common + max(value, 0.0)
        self.session.send(f"alter vbls dc = {high:.9g}", f"alter vblrs dc = {low:.9g}")
        read = Read(self.edge + 1, common, value, tag)
        self.reads.append(read)
        one = self.resume_to(self.edge + 1)
        self.edge += 1
        done, self.pending = self.pending, read
        if done is not None:
            done.one = one
        return done

    def hold(self, common, value, count):
        for _ in range(count):
            self.step(common, value)

    def apply(self, common, value):
        """As step, but return the read just set; its decision is filled in by the next call."""
        self.step(common, value)
        return self.pending

    def side(self, common, lo, hi, resolution, above):
        """The trip point approached from one side, by bisection; returns (lo, hi), at most `resolution`
        apart, lo decided 0 and hi decided 1 in that side's context.

        Each trial read follows a context read on that side (from below: CONTEXT_OUT steps or more under
        lo, which decides 0; from above: as far over hi, which decides 1), so that the decision before the
        trial is that side's and the input step into it is small. Both ends are tried first (the far one, then the near one);
        an end found on the wrong side moves the bracket outward, twice as wide. A context read that gives
        the other decision after a read of the other decision (memory, not the end's fault) moves the
        context reads further out, and its trial is read again. Reads run one strobe ahead of their
        decisions: a context read is set before the trial before it is decided."""
        want = bool(above)               # the context reads' decision, and the near end's
        far_ok = near_ok = False
        # how far beyond the near end the context reads lie: CONTEXT_OUT steps from the start, so that a
        # context read stays outside a band of decision memory of that width as the bracket closes on the
        # trip point (at 0, tt sample 1 read a third of its reads again for contexts inside its 12.5 uV band)
        out = CONTEXT_OUT * resolution
        confirmed = False                # the near end read again once the bracket has closed
        trial = None                     # (read before the context, context read, trial read, value, kind)
        for _ in range(400):
            before_context = self.pending
            value = (hi + out) if above else (lo - out)
            context = self.apply(common, value)
            if trial is not None:
                prior, ctx, read, tried, kind = trial
                span = hi - lo
                if ctx.one != want and prior is not None and prior.one != want:
                    out = max(2 * out, 4 * resolution)           # memory: move the context out, try again
                elif ctx.one != want:
                    # the context read lies on the wrong side of the trip point in its own context
                    at = ctx.value
                    lo, hi = (at, at + 2 * span) if above else (at - 2 * span, at)
                    far_ok, near_ok, out, confirmed = True, False, CONTEXT_OUT * resolution, False
                elif read.one == want and kind == "far":        # the far end lies on the near side
                    lo, hi = (lo - 2 * span, lo) if above else (hi, hi + 2 * span)
                    near_ok, far_ok, confirmed = True, False, False
                elif read.one != want and kind == "near":       # the near end lies on the far side
                    lo, hi = (hi, hi + 2 * span) if above else (lo - 2 * span, lo)
                    far_ok, near_ok, confirmed = True, False, False
                elif kind == "far":
                    far_ok = True
                elif kind == "near":
                    near_ok = True
                elif read.one:
                    hi = tried
                else:
                    lo = tried
                self.check_reach(lo, hi)
            if far_ok and near_ok and hi - lo <= resolution * (1 + 1e-6):
                if confirmed:
                    return lo, hi
                # The near end once more, after a context read CONTEXT_OUT steps beyond it. Its first
                # decision may have followed a context read placed (one strobe ahead) by a wider bracket,
                # hundreds of uV away, and the column does not wholly settle a step that large in the 48 ns
                # before the strobe: fast sample 3's first search read 162.5 uV, after steps of up to 500
                # uV, where later searches with steps of tens of uV read about 128 uV (docs/failures.md).
                # The read counts once its context read lies at most 2 x CONTEXT_OUT steps from it; a
                # context read placed by a wider `out` (grown at a read of memory) gets a second round.
                out = CONTEXT_OUT * resolution
                near = hi if above else lo
                near_ok, confirmed = False, abs(near - context.value) <= 2 * out * (1 + 1e-6)
            if not far_ok:
                kind, tried = "far", (lo if above else hi)
            elif not near_ok:
                kind, tried = "near", (hi if above else lo)
            else:
                kind, tried = "mid", 0.5 * (lo + hi)
            trial = (before_context, context, self.apply(common, tried), tried, kind)
        raise BenchError(f"the bisection at {common:g} V did not end within 400 reads")

    def check_reach(self, lo, hi):
        """A bracket that has run more than REACH from the search's first guess ends the search."""
        centre = getattr(self, "guess", 0.0)
        if hi - lo > 2 * REACH or lo < centre - REACH or hi > centre + REACH:
            raise Beyond(f"the bracket {lo * 1e3:.4g} .. {hi * 1e3:.4g} mV runs beyond {centre * 1e3:.4g} "
                         f"+-{REACH * 1e3:g} mV")

    def locate(self, common, guess, width, resolution, both=True, lead=LEAD, above_span=ABOVE_SPAN):
        """A trip point at a common mode: `lead` strobes at its first value, then from below by bisection
        in guess +- width (moved outward while the trip point lies beyond it), then (both) from above in
        its result +- above_span resolution steps (moved outward too, for a band wider than that)."""
        self.guess = guess
        self.hold(common, guess - width, lead)
        self.margins.setdefault(common, self.headroom())
        low, high = self.side(common, guess - width, guess + width, resolution, above=False)
        below = 0.5 * (low + high)
        if not both:
            return Found(below, None, resolution)
        span = above_span * resolution
        low, high = self.side(common, below - span, below + span, resolution, above=True)
        return Found(below, 0.5 * (low + high), resolution)

    def headroom(self):
        """(pair VSD, tail VSD, FP, FN), V, 1 ns before the last edge run: the input pair's smaller VSD
        (its source to the higher folding node) and the tail's (VDD to the pair's source)."""
        when = self.edge_time(self.edge) - 1e-9
        found = self.session.figures(*(f"meas tran hr_{name} find {node} at={when:.9g}" for name, node in
                                       (("s", "v(xcol.xpa.s)"), ("fp", "v(xcol.fp)"), ("fn", "v(xcol.fn)"), ("vdd", "v(vdd)"))))
        try:
            source, fp, fn, vdd = (found[f"hr_{name}"] for name in ("s", "fp", "fn", "vdd"))
        except KeyError as error:
            raise BenchError(f"the headroom measurement printed no {error}") from None
        return source - max(fp, fn), vdd - source, fp, fn

    def hold_code(self, code):
        """Hold a trim code on the pins in place of the FSM's (CAL = 0), from the next strobe on."""
        levels = dict(code_bits(code))
        pins = [("vhcal", 0), ("vhts", levels["c_s"]), ("vhth", 0)] + [(f"vhtm{bit}", levels[f"c_m{bit}"]) for bit in range(4, -1, -1)]
        self.session.send("alter vhold dc = 1", *(f"alter {name} dc = {level * self.vdd:.6g}" for name, level in pins))

    def set_supply(self, value):
        """The DC supply of the transients that begin() starts from here on."""
        self.supply = value

    def mean_supply(self, first_edge, last_edge):
        """The mean of v(vdd) from the first read's edge to the last one's."""
        found = self.session.figures(f"meas tran mean_vdd avg v(vdd) from={self.edge_time(first_edge):.9g} "
                                     f"to={self.edge_time(last_edge):.9g}")
        if "mean_vdd" not in found:
            raise BenchError("the mean of v(vdd) was not printed")
        return found["mean_vdd"]

    def write_and_check(self, name):
        """Write the present transient's waveforms (file `name`) and read every decision of its reads
        again from them: one that differs from the search's fails the run."""
        self.resume_to(self.edge + 1)        # so that the file holds the last known read's whole period
        self.session.send("let vin = v(bl_s) - v(blr_s)", "set wr_singlescale", "set wr_vecnames",
                          f"wrdata {name} v(vdd) v(strobe) v(dout) vin")
        known = [read for read in self.reads if read.one is not None]
        if known:
            start, stop = self.edge_time(known[0].edge) - 5e-9, self.edge_time(known[-1].edge) + 5e-9
            try:
                values, ones = offset.file_decisions(self.session.setup.folder / name, start, stop + PERIOD)
            except (waves.WaveError, offset.TripError) as error:
                raise BenchError(f"{name}: {error}") from None
            check_decisions(known, values, ones, name)

    def finish(self):
        """Write the last transient's waveforms, read every decision again from them, and end the run."""
        if self.edge is not None:
            self.write_and_check(self.waves)
        code = self.session.close()
        if code != 0:
            raise BenchError(f"ngspice on {self.session.name}.sp exited with code {code}")


def check_decisions(known, values, ones, name="trip.txt"):
    """The search's decisions against those read from the waveforms: each read, its value and decision."""
    edges = {read.edge: read for read in known}
    first = known[0].edge
    count = 0
    for offset_number, (value, one) in enumerate(zip(values, ones)):
        read = edges.get(first + offset_number)
        if read is None:
            continue
        count += 1
        if abs(value - read.value) > 1e-6 or bool(one) != read.one:
            raise BenchError(f"the read at edge {read.edge} was {read.value * 1e6:.1f} uV decided {int(read.one)} in the "
                             f"search, but {value * 1e6:.1f} uV decided {int(one)} in {name}")
    if count != len(known):
        raise BenchError(f"{name} holds {count} of the search's {len(known)} reads")


def run_bench(setup, body, reltol=None):
    """Run a bench body on a Session of benches/trip.sp (at reltol, when given; at the deck's own trtol); a
    run that stalls is run again, whole, with each of RETRIES in turn (less any that repeats the first
    run's numerics), and the bench's output says so."""
    text = (BENCHES / "trip.sp").read_text()
    own = XTRTOL.findall(text)
    if len(own) != 1:
        raise BenchError(f"trip.sp: {len(own)} 'set xtrtol' lines, not one")
    deck_reltol = re.findall(r"(?i)\breltol\s*=\s*(\S+)", "\n".join(OPTION.findall(text)))
    if len(deck_reltol) != 1:
        raise BenchError(f"trip.sp: {len(deck_reltol)} reltol values on its .option line, not one")
    search_reltol = reltol or deck_reltol[0]
    # (largest step, chgtol, the searches' trtol, the calibration's trtol): the first run calibrates at
    # CAL_XTRTOL; a retry runs both transients at its own trtol
    first = (MAX_STEP, None, own[0].split("=", 1)[1].strip(), CAL_XTRTOL)
    retries = [(step or MAX_STEP, chgtol, trtol or first[2], trtol or CAL_XTRTOL) for _, trtol, step, chgtol in RETRIES]
    attempts = [first] + [numbers for numbers in retries if numbers != first]
    for number, (max_step, chgtol, xtrtol, cal_xtrtol) in enumerate(attempts):
        name = setup.deck("trip.sp", chgtol=chgtol, reltol=reltol, xtrtol=xtrtol)
        session = Session(setup, name)
        try:
            searcher = Searcher(session, setup.vdd, setup.plant_amps, max_step, calibration=(cal_xtrtol, CAL_RELTOL),
                                searches=(xtrtol, search_reltol))
            lines = body(searcher)
            searcher.finish()
        except Stalled:
            session.close()
            if number + 1 == len(attempts):
                raise
            step, tol, trtol, cal = attempts[number + 1]
            # said on the bench's output, so that the run's log shows which runs needed it
            print(f"* {name}: timestep too small; run again whole with the calibration at trtol {cal} and the "
                  f"searches at trtol {trtol}" + "".join(f", {words}" for words in
                                                         (numerics(None, None if step == MAX_STEP else step, tol),) if words))
            continue
        except BaseException:
            session.close()
            raise
        for line in lines:
            print(line)
        return 0
    raise BenchError("unreachable")


def offset_lines(searcher, setup):
    code, sat, t_done = searcher.calibrate()
    lines = [f"code = {code}", f"sat_flag = {sat}", f"t_done_us = {t_done:.5g}"]
    if setup.plant:
        lines.insert(0, f"plant_lsb = {setup.plant:g}")
    worst, band, below = 0.0, 0.0, {}
    guess, width = 0.0, OFFSET_WIDTH
    for common in COMMONS:
        tag = int(round(common * 1000))
        try:
            # the first common mode from 0 +- 0.32 mV; the next ones around the last trip point (their
            # difference is the offset's shift with the common mode, budgeted at 0.4 mV at most); each in
            # a transient of its own from the settled state at that common mode
            searcher.begin(common, guess - width)
            found = searcher.locate(common, guess, width, OFFSET_STEP)
            guess, width = found.trip, NEXT_WIDTH
            # the worse of the two directions of approach counts (the locked row's text)
            value = found.worse * 1e3
            band = max(band, found.band * 1e6)
            below[common] = found.below
            lines += [f"vos_cm{tag}_mv = {value:.5g}", f"band_cm{tag}_uv = {found.band * 1e6:.4g}",
                      f"trip_cm{tag}_below_uv = {round(found.below * 1e6, 3):.6g}",
                      f"trip_cm{tag}_above_uv = {round(found.above * 1e6, 3):.6g}"]
        except Beyond as error:
            # beyond the search's reach: its edge, a bound that fails the row
            value = REACH * 1e3
            lines += [f"* no trip point at {common:g} V ({error}): the bound is printed", f"vos_cm{tag}_mv = {value:.5g}"]
            band = math.inf
            guess, width = 0.0, OFFSET_WIDTH
        worst = max(worst, value)
    lines += [f"vos_cal_mv = {worst:.5g}", f"band_uv = {band:.4g}"]
    # DR4's margins at the calibrated code (a planted offset's large code included), before each search
    if 0.0 in searcher.margins and 0.35 in searcher.margins:
        pair, _, fp, fn = searcher.margins[0.0]
        tail = searcher.margins[0.35][1]
        lines += [f"pair_vsd_mv = {pair * 1e3:.4g}", f"tail_vsd_mv = {tail * 1e3:.4g}",
                  f"fp_cm0_mv = {fp * 1e3:.4g}", f"fn_cm0_mv = {fn * 1e3:.4g}"]
    # the raw offset: code 0 held; its trip point lies about code x LSB from the calibrated one
    searcher.hold_code(0)
    searcher.begin(0.15, code * LSB - RAW_WIDTH)
    try:
        raw = abs(searcher.locate(0.15, code * LSB, RAW_WIDTH, RAW_STEP, both=False).offset) * 1e3
    except Beyond as error:
        lines.append(f"* no raw trip point ({error}): the bound is printed")
        raw = (abs(code) * LSB + REACH) * 1e3
    lines.append(f"vos_raw_mv = {raw:.5g}")
    lines += psrr_lines(searcher, setup, code, below)
    return lines


def stepped(vdd):
    """The supply of psrr's second searches: 60 mV above the corner's, or below it where that would leave
    the range 1.08 .. 1.32 V."""
    level = vdd + SUPPLY_STEP if vdd + SUPPLY_STEP <= 1.32 + 1e-9 else vdd - SUPPLY_STEP
    if not 1.08 - 1e-9 <= level <= 1.32 + 1e-9:
        raise BenchError(f"no supply 60 mV from {vdd:g} V lies inside 1.08 .. 1.32 V")
    return round(level, 4)


def supply_check(mean, target, name):
    """The supply that a search ran at must be the one set: within 1 mV (R11)."""
    if not (math.isfinite(mean) and abs(mean - target) <= 1e-3):
        raise BenchError(f"the supply's mean over the {name} searches was {mean:.6g} V, not {target:g} V within 1 mV")
    return mean


def psrr_figure(offset_low, offset_high, supply_step, resolution=RESOLUTION):
    """(psrr_db, change of offset, True when the change is below the resolution and psrr_db its bound)."""
    if supply_step <= 0:
        raise ValueError("the supply step must be positive")
    change = offset_high - offset_low
    bound = abs(change) < resolution
    return 20 * math.log10(supply_step / max(abs(change), resolution)), change, bound


def psrr_lines(searcher, setup, code, before):
    """Rejection from the DC supply to the offset, in the offset bench's own run: at the calibrated code and
    a supply SUPPLY_STEP from the corner's (inside the range), each common mode's trip point, approached
    from below, is searched again around its value at the corner's supply (`before`, V), moved by the
    change that the last common mode showed, each in a transient of its own from its operating point
    (Searcher.begin); the first common mode is searched once more at once, from its own 5 uV bracket (two
    trial reads when it has not moved; a moved trip point moves the bracket outward and is found again),
    and its two results must agree within SETTLE_STEPS steps (the state that the search began in had
    settled). Prints psrr_cmN_db and dvos_cmN_mv at each common mode, psrr_db (the
    worst), vdd_step_v (the supply's mean over the searches, which must lie within 1 mV of its set
    value) and psrr_settle_uv; a supply off its value or an unsettled repeat prints no psrr figure at all
    (the row fails for want of it), with a line that says why."""
    if set(before) != set(COMMONS):
        return ["* no psrr: a trip point at the corner's supply was not found, so there is no change to take"]
    level = stepped(setup.vdd)
    searcher.hold_code(code)
    searcher.set_supply(level)
    after, lines, worst, moved, means = {}, [], None, 0.0, []
    try:
        for common in COMMONS:
            # around its trip point before the step, moved as much as the last common mode's moved, in a
            # transient of its own from the settled state at the stepped supply
            guess = before[common] + moved
            searcher.begin(common, guess - PSRR_WIDTH)
            first = searcher.edge + 1
            found = searcher.locate(common, guess, PSRR_WIDTH, OFFSET_STEP, both=False)
            after[common] = found.below
            moved = after[common] - before[common]
            if common == COMMONS[0]:
                # the same common mode once more, from its own bracket (2 trial reads when nothing moved):
                # the state that the first search began in had settled
                again = searcher.locate(common, after[common], OFFSET_STEP / 2, OFFSET_STEP, both=False).below
                settle = abs(again - after[common])
            means.append(searcher.mean_supply(first, searcher.edge))
    except Beyond as error:
        return [f"* no trip point after the supply step ({error}): no psrr figure"]
    # a supply off its set value, or an offset still moving, leaves no psrr figure (the row then fails for
    # want of one) and says why; the offset bench's other figures stand
    mean = max(means, key=lambda value: abs(value - level))
    lines.append(f"vdd_step_v = {mean:.6g}")
    lines.append(f"psrr_settle_uv = {round(settle * 1e6, 3):.4g}")
    try:
        supply_check(mean, level, f"{level:g} V")
    except BenchError as error:
        return lines + [f"* {error}: no psrr figure"]
    if settle > SETTLE_STEPS * OFFSET_STEP * (1 + 1e-6):
        return lines + [f"* after the supply step the trip point at {COMMONS[0]:g} V moved by {settle * 1e6:.4g} uV "
                        f"between its first search and its repeat: not settled (at most {SETTLE_STEPS} steps), "
                        "no psrr figure"]
    for common in COMMONS:
        tag = int(round(common * 1000))
        # the offset is minus the trip point
        value, change, bound = psrr_figure(-before[common], -after[common], abs(level - setup.vdd))
        lines += [f"dvos_cm{tag}_mv = {round(change * 1e3, 6):.6g}", f"psrr_cm{tag}_db = {value:.4g}"]
        if bound:
            lines.append(f"* the change at {common:g} V is below the {RESOLUTION * 1e6:g} uV resolution: "
                         f"psrr_cm{tag}_db is the bound it gives")
        worst = value if worst is None else min(worst, value)
    lines.append(f"psrr_db = {worst:.4g}")
    return lines


def lsb_lines(searcher, setup):
    """The trim step at code 0: trip points at codes -1, 0 and +1 held, 0.15 V."""
    searcher.calibrate()
    trips = {}
    for code in (-1, 0, 1):
        searcher.hold_code(code)
        searcher.begin(0.15, -code * LSB - OFFSET_WIDTH)
        trips[code] = searcher.locate(0.15, -code * LSB, OFFSET_WIDTH, OFFSET_STEP).trip
    neg, pos = trips[-1] - trips[0], trips[0] - trips[1]
    return [f"trip_m1_mv = {trips[-1] * 1e3:.5g}", f"trip_0_mv = {trips[0] * 1e3:.5g}", f"trip_p1_mv = {trips[1] * 1e3:.5g}",
            f"lsb_neg_mv = {neg * 1e3:.5g}", f"lsb_pos_mv = {pos * 1e3:.5g}", f"lsb_mv = {0.5 * (neg + pos) * 1e3:.5g}"]


BENCH_LINES = {"offset": offset_lines, "lsb": lsb_lines}


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset (with psrr) and lsb command benches")
    parser.add_argument("bench", choices=tuple(BENCH_LINES))
    parser.add_argument("--corner", default="tt", help="outside sign-off: the corner")
    parser.add_argument("--vdd", type=float, help="outside sign-off: the supply")
    parser.add_argument("--seed", type=int, help="outside sign-off: a mismatch sample")
    parser.add_argument("--plant", default="0", help="outside sign-off: a planted offset, DAC units")
    parser.add_argument("--out", help="outside sign-off: the run folder")
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_DIR"):
            setup = Setup.from_signoff()
        else:
            folder = args.out or spice.ROOT / "build" / "sim" / (f"{args.bench}-{args.corner}" + (f"-s{args.seed}" if args.seed else ""))
            setup = Setup.standalone(args.corner, args.seed, folder, args.vdd, planted(args.plant))
        body = BENCH_LINES[args.bench]
        return run_bench(setup, lambda searcher: body(searcher, setup), RELTOL[args.bench])
    except (BenchError, spice.SimError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
