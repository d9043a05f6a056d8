"""The logic bench: the calibration FSM in Icarus around the model of the column, and its reset test.

benches/logic/tb_kamsa_cal_model.sv is compiled once with the FSM (rtl/kamsa_cal.sv) and run once for
each parameter set of the column model in tests/cases (SETS): the bit weights w_k, the half unit w_h
and the noise sigma_n, all in LSB, and the seed of the noise. Each run prints its failed checks, a
coverage line, "failures = N" and "unknowns = N" (any X or Z on an output from reset through the
calibrations); this command prints a line for each set, then the sums:

    failures = N     failed checks of the bench, over every set
    unknowns = N     unknown outputs seen by the reset test, over every set

    python -m kamsa.logic [--rtl rtl/kamsa_cal.sv] [--out DIR] [--sets NAME ...]

The work folder is --out, else $SIGNOFF_DIR, else build/logic. A missing tool, a failed compile, a run
that exits non-zero or hangs, a parameter file that is missing or garbled, or a summary line that is
missing, garbled or printed twice is an error (exit 1): the figures are then not printed. No process,
supply or temperature bears on the bench, so it runs once.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "tb_kamsa_cal_model.sv"
RTL = ROOT / "rtl" / "kamsa_cal.sv"
CASES = ROOT / "tests" / "cases"
# Nominal weights; the 15 -> 16 carry's step 0.25 LSB long and short; noise of 0.3 and 1 LSB; the long
# carry with 0.3 LSB of noise.
SETS = ("logic_nominal", "logic_carry_long", "logic_carry_short", "logic_noise_0p3", "logic_noise_1",
        "logic_carry_long_noise_0p3")
SUMMARY = ("failures", "unknowns")
KEYS = ("w_k", "w_h", "sigma_n", "seed")
COMPILE_S, RUN_S = 120, 300


class LogicError(RuntimeError):
    """The bench could not be run or read: never a pass."""


def summary(text):
    """{'failures': N, 'unknowns': N} from a bench's log; a line that is missing, garbled or printed
    twice raises LogicError."""
    found = {}
    for name in SUMMARY:
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise LogicError(f"the bench printed {len(lines)} '{name} =' lines")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise LogicError(f"garbled line: {name} = {lines[0]}")
        found[name] = int(lines[0])
    return found


def coverage(text):
    """The bench's coverage line: calibrations, saturated, repeated searches, wrong decisions, wrong
    majorities, the rms of the noise drawn (LSB) and the number of draws."""
    lines = re.findall(r"^coverage \[[^\]]*\]: (\d+) calibrations, (\d+) saturated, (\d+) repeated searches, "
                       r"(\d+) wrong decisions, (\d+) wrong majorities, noise (\d+\.\d+) LSB rms over (\d+) draws$",
                       text, re.M)
    if len(lines) != 1:
        raise LogicError(f"the bench printed {len(lines)} readable coverage lines")
    names = ("calibrations", "saturated", "reruns", "wrong_decisions", "wrong_majorities", "noise_rms", "draws")
    return {name: float(word) if name == "noise_rms" else int(word) for name, word in zip(names, lines[0])}


def calibrations(text):
    """{case: (offset, code, sat, done strobe)} from the lines that the bench prints with +trace."""
    found = {}
    for name, offset, code, sat, done in re.findall(
            r"^calibration \[[^\]]*\] (.*): offset (-?\d+\.\d+), code (-?\d+), sat ([01]), done on strobe (-?\d+)$",
            text, re.M):
        found[name] = (float(offset), int(code), int(sat), int(done))
    if not found:
        raise LogicError("the bench printed no calibration lines (run it with +trace)")
    return found


def parameters(path):
    """The model's parameters from a file of 'name = value' lines (# starts a comment):
    w_k (five weights, bit 0 first), w_h, sigma_n (LSB) and seed. A missing, repeated or unknown name,
    a value that is not a number, a weight or half unit that is not positive, or a negative sigma raises
    LogicError."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, sep, value = (part.strip() for part in line.partition("="))
        if not sep or name not in KEYS:
            raise LogicError(f"{path}:{number}: not a line 'name = value' with a name of {', '.join(KEYS)}")
        if name in found:
            raise LogicError(f"{path}:{number}: {name} given twice")
        try:
            if name == "seed":
                found[name] = int(value)
            else:
                numbers = [float(word) for word in value.split()]
                found[name] = numbers if name == "w_k" else numbers[0] if len(numbers) == 1 else None
        except ValueError:
            raise LogicError(f"{path}:{number}: {name} = {value} is not a number") from None
        if found[name] is None:
            raise LogicError(f"{path}:{number}: {name} takes one number")
    missing = [name for name in KEYS if name not in found]
    if missing:
        raise LogicError(f"{path}: missing {', '.join(missing)}")
    if len(found["w_k"]) != 5 or min(found["w_k"]) <= 0:
        raise LogicError(f"{path}: w_k takes five positive weights, bit 0 first")
    if found["w_h"] <= 0 or found["sigma_n"] < 0:
        raise LogicError(f"{path}: w_h must be positive and sigma_n not negative")
    return found


def plusargs(name, found):
    """The bench's plusargs for one parameter set."""
    args = [f"+set={name}"] + [f"+w{k}={weight:.9g}" for k, weight in enumerate(found["w_k"])]
    return args + [f"+w_h={found['w_h']:.9g}", f"+sigma_n={found['sigma_n']:.9g}", f"+seed={found['seed']}"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed: the logic bench cannot run")
    return path


def run(command, timeout, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not finish in {timeout} s") from None
    if done.returncode != 0:
        raise LogicError(f"{what} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return done.stdout + done.stderr


def compile_bench(rtl, folder):
    """The bench compiled with an FSM source into folder; returns the vvp file."""
    out = Path(folder) / "tb_kamsa_cal_model.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(out), str(BENCH), str(rtl)], COMPILE_S, "iverilog")
    if not out.is_file():
        raise LogicError(f"iverilog wrote no {out}")
    return out


def run_set(vvp, name, cases=CASES, extra=()):
    """One run of the compiled bench on the parameter set NAME (extra: more plusargs); returns its log."""
    return run([tool("vvp"), "-n", str(vvp)] + plusargs(name, parameters(Path(cases) / f"{name}.txt")) + list(extra),
               RUN_S, f"vvp on {name}")


def bench(rtl, folder, sets=SETS, cases=CASES):
    """{set: (summary, coverage, log)} for the FSM source rtl over the parameter sets."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    vvp = compile_bench(rtl, folder)
    results = {}
    for name in sets:
        log = run_set(vvp, name, cases)
        (Path(folder) / f"{name}.log").write_text(log)
        results[name] = (summary(log), coverage(log), log)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="the calibration FSM's bench around the column model, and its reset test")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    parser.add_argument("--sets", nargs="+", default=list(SETS))
    args = parser.parse_args(argv)
    try:
        results = bench(args.rtl, args.out, args.sets)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    totals = dict.fromkeys(SUMMARY, 0)
    for name, (counts, seen, log) in results.items():
        for line in log.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line)
        print(f"set {name}: failures {counts['failures']}, unknowns {counts['unknowns']}; "
              f"{seen['calibrations']} calibrations, {seen['saturated']} saturated, {seen['reruns']} repeated "
              f"searches, {seen['wrong_majorities']} wrong majorities")
        for key in SUMMARY:
            totals[key] += counts[key]
    for key in SUMMARY:
        print(f"{key} = {totals[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
