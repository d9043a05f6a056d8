"""Trim DAC steps from the block bench benches/dac.sp: LSB, step errors, carry DNL, unit spread.

The bench prints the differential current I(FP) - I(FN) at every code as i_m31_na .. i_m1_na,
i_p0_na .. i_p31_na (nA). This module reads those 63 figures, recomputes the bench's own step
figures from them (lsb, largest step error, carry DNL 15 -> 16 and -15 -> -16), and over several
mismatch samples estimates the sigma of one unit current source:

    bit k's current I(2^k) holds 2^k units; with the mean unit u = I(31) / 31 of the same sample,
    e_k = I(2^k) / (2^k u) - 1 has the variance sigma^2 (1 / 2^k - 1 / 31), so
    sigma^2 = mean over samples and k of e_k^2 / (1 / 2^k - 1 / 31).

    python -m kamsa.dacstep --corner tt --seeds 1-20 [--jobs 2] [--out build/sim/dacstep]

runs the bench once a seed (through kamsa.spice, at most --jobs ngspice runs at a time) and prints
the worst carry DNL, the worst step error and the unit sigma. A run that fails, or a log without all
63 codes, fails the whole command.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kamsa import spice

CODES = tuple(range(-31, 32))
DECK = spice.ROOT / "benches" / "dac.sp"


def code_name(code):
    """The bench's figure name for a code: i_m5_na, i_p0_na, i_p31_na."""
    return f"i_{'m' if code < 0 else 'p'}{abs(code)}_na"


def currents(figures):
    """The 63 code currents (nA) from {name: [values]}, in code order -31..+31.

    Every code must be there exactly once and finite; anything else raises ValueError."""
    values = []
    for code in CODES:
        name = code_name(code)
        found = figures.get(name)
        if not found:
            raise ValueError(f"code {code}: {name} missing")
        if len(found) != 1:
            raise ValueError(f"code {code}: {name} printed {len(found)} times")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"code {code}: {name} = {value}")
        values.append(value)
    return np.array(values)


def analyse(current):
    """Step figures of one sample: 63 currents in code order -31..+31 (any unit).

    Returns lsb (end points: (I(31) - I(-31)) / 62), steps_lsb (the 62 steps in LSB), max_step_err_lsb
    (largest |step - 1|) with the code where that step ends, dnl_carry_p_lsb (15 -> 16) and
    dnl_carry_m_lsb (-16 -> -15) as step - 1, and dnl_carry_lsb, the one of larger magnitude (signed)."""
    current = np.asarray(current, dtype=float)
    if current.shape != (len(CODES),):
        raise ValueError(f"expected {len(CODES)} code currents, got shape {current.shape}")
    if not np.all(np.isfinite(current)):
        raise ValueError("a code current is not finite")
    lsb = (current[-1] - current[0]) / 62.0
    if not lsb > 0:
        raise ValueError(f"the current does not rise from code -31 to +31 (lsb = {lsb:g}): swapped sign?")
    steps = np.diff(current) / lsb
    errors = np.abs(steps - 1.0)
    worst = int(np.argmax(errors))
    index = {code: i for i, code in enumerate(CODES)}
    carry_p = (current[index[16]] - current[index[15]]) / lsb - 1.0
    carry_m = (current[index[-15]] - current[index[-16]]) / lsb - 1.0
    carry = carry_p if abs(carry_p) >= abs(carry_m) else carry_m
    return {"lsb": lsb, "steps_lsb": steps, "max_step_err_lsb": float(errors[worst]),
            "worst_step_to": CODES[worst + 1], "dnl_carry_p_lsb": carry_p, "dnl_carry_m_lsb": carry_m,
            "dnl_carry_lsb": carry}


def bit_errors(current):
    """e_k = I(2^k) / (2^k I(31) / 31) - 1 for k = 0..4 (positive codes), of one sample."""
    current = np.asarray(current, dtype=float)
    index = {code: i for i, code in enumerate(CODES)}
    unit = current[index[31]] / 31.0
    if not unit > 0:
        raise ValueError(f"I(31) = {current[index[31]]:g}: no positive full-scale current")
    return np.array([current[index[2 ** k]] / (2 ** k * unit) - 1.0 for k in range(5)])


def unit_sigma(samples):
    """Pooled estimate of one unit's relative sigma from several samples' code currents."""
    samples = [np.asarray(sample, dtype=float) for sample in samples]
    if not samples:
        raise ValueError("no samples")
    weights = np.array([1.0 / 2 ** k - 1.0 / 31.0 for k in range(5)])
    terms = np.concatenate([bit_errors(sample) ** 2 / weights for sample in samples])
    return float(math.sqrt(terms.mean()))


def seeds(text):
    """'1-20' or '1,2,5' -> [1, ..., 20]."""
    chosen = []
    for part in text.split(","):
        part = part.strip()
        if "-" in part:
            low, high = (int(x) for x in part.split("-", 1))
            chosen += list(range(low, high + 1))
        elif part:
            chosen.append(int(part))
    if not chosen or any(seed < 1 for seed in chosen):
        raise ValueError(f"no seeds in {text!r} (seeds start at 1)")
    return chosen


def run_seed(where, seed, out):
    """Run the bench at one seed; returns (figures, 63 currents). Raises on any failure.

    A run that fails is run once more with the bench's retry (more Newton iterations a point, for a
    sweep that does not converge); the retry is announced on stderr, and its failure is final."""
    try:
        text = spice.run(DECK, where, Path(out) / f"s{seed}", seed=seed)
    except spice.SimError as error:
        print(f"# seed {seed}: {error}; running it again with retry = 1", file=sys.stderr)
        text = spice.run(DECK, where, Path(out) / f"s{seed}-retry", seed=seed, params=[("retry", 1)])
    figs = spice.figures(text)
    return figs, currents(figs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seeds", default="1-20")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        where = spice.corner(args.corner, args.vdd, args.temp)
        chosen = seeds(args.seeds)
        out = Path(args.out or spice.ROOT / "build" / "sim" / "dacstep" / args.corner)
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = list(pool.map(lambda seed: run_seed(where, seed, out), chosen))
    except (spice.SimError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    rows = []
    for seed, (figs, current) in zip(chosen, results):
        found = analyse(current)
        # the bench's own figures against the recomputation from the printed codes (6 digits)
        for name in ("max_step_err_lsb", "dnl_carry_p_lsb", "dnl_carry_m_lsb"):
            printed = figs.get(name, [float("nan")])[-1]
            if not abs(printed - found[name]) < 2e-3:
                print(f"error: seed {seed}: the bench printed {name} = {printed:g}, the codes give "
                      f"{found[name]:g}", file=sys.stderr)
                return 1
        rows.append((seed, found))
        print(f"seed {seed:3d}: lsb {found['lsb']:.4f} nA, carry DNL 15->16 {found['dnl_carry_p_lsb']:+.4f}, "
              f"-16->-15 {found['dnl_carry_m_lsb']:+.4f} LSB, largest step error {found['max_step_err_lsb']:.4f} "
              f"LSB (to code {found['worst_step_to']:+d})")
    carry = max(rows, key=lambda row: abs(row[1]["dnl_carry_lsb"]))
    step = max(rows, key=lambda row: row[1]["max_step_err_lsb"])
    lsbs = np.array([row[1]["lsb"] for row in rows])
    sigma = unit_sigma([current for _, current in results])
    print(f"# {len(rows)} samples at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C")
    print(f"worst_dnl_carry_lsb = {carry[1]['dnl_carry_lsb']:.5f}")
    print(f"worst_dnl_carry_seed = {carry[0]}")
    print(f"worst_step_err_lsb = {step[1]['max_step_err_lsb']:.5f}")
    print(f"worst_step_err_seed = {step[0]}")
    print(f"unit_sigma_pct = {100 * sigma:.3f}")
    print(f"lsb_mean_na = {lsbs.mean():.4f}")
    print(f"lsb_sigma_na = {lsbs.std(ddof=1) if len(lsbs) > 1 else 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
