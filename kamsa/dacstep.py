"""Trim DAC steps from the block bench benches/dac.sp: LSB, step errors, carry DNL, unit spread.

The bench prints the differential current I(FP) - I(FN) at every code as i_m31_na .. i_m1_na,
i_p0_na .. i_p31_na (nA). This module reads those 63 figures, recomputes the bench's own step
figures from them (lsb, largest step error, carry DNL 15 -> 16 and -15 -> -16), and over several
mismatch samples gives each bit's spread and estimates the sigma of one unit current source.

The netlist draws bit k's 2^k unit stacks as groups: a group is one stack of kit devices with m = n,
n units in parallel (groups_of reads them from circuits/kamsa_trimdac.spice: every sg13_lv_pmos whose
channel ends on a bit node B0..B4 ends one group). The kit's mismatch model gives a group's current a
relative error of variance

    v(n) = a2 / n + w2

a2 from delvto and factuo, which scale as 1/sqrt(m W L) and so average over the group's n units, w2
from the width error (4 nm absolute), which is drawn once an instance and does not. One unit drawn
alone has sigma^2 = a2 + w2. With the mean unit u = I(31) / 31 of the same sample, bit k's error
e_k = I(2^k) / (2^k u) - 1 has, to first order, the variance

    var(e_k) = a2 A_k + w2 B_k,   A_k = sum_j n_j c_jk^2,   B_k = sum_j n_j^2 c_jk^2,
    c_jk = 1 / 2^k - 1 / 31 for a group j of bit k, -1 / 31 for a group of another bit,

so r_k = (mean over samples of e_k^2) / A_k lies on the line a2 + w2 rho_k, rho_k = B_k / A_k, and the
unit sigma is that line's value at rho = 1 (a straight-line fit over the five bits). With every unit
an instance of its own (all n_j = 1), A_k = B_k = 1 / 2^k - 1 / 31 and every rho_k is 1: the estimate
is then the mean of the r_k, sigma^2 = mean over samples and k of e_k^2 / (1 / 2^k - 1 / 31), the
pooled estimate for independent units. In groups that formula no longer holds: a group's width error
is common to its n units, so a bit's spread exceeds sigma^2 (1 / 2^k - 1 / 31), and the pooled
estimate would overstate the unit (by about 1.3 times with bits 2 to 4 in groups of 4). The fit takes
that out, at the price of a wider estimate: over 20 samples its spread is about 16 to 17 % of sigma
for the groupings of docs/blocks.md, against 8 % for independent units (a Monte Carlo of the model
above), and it leans on the bits whose rho_k stands apart: with bit 0 the one unit alone and every
other group of 2 units, mostly on bit 0. Each bit's own spread, sqrt(mean over samples of e_k^2), is
printed as well: it is what the simulated form has.

    python -m kamsa.dacstep --corner tt --seeds 1-20 [--jobs 2] [--out build/sim/dacstep]

runs the bench once a seed (through kamsa.spice, at most --jobs ngspice runs at a time) and prints
the worst carry DNL, the worst step error, each bit's spread and the unit sigma. A run that fails, or
a log without all 63 codes, fails the whole command.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kamsa import spice

CODES = tuple(range(-31, 32))
DECK = spice.ROOT / "benches" / "dac.sp"
NETLIST = spice.ROOT / "circuits" / "kamsa_trimdac.spice"
# every unit an instance of its own: bit k is 2^k groups of one unit
UNITWISE = tuple((1,) * 2 ** k for k in range(5))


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


def groups_of(text):
    """The units of each group of each bit, ((n, ...), ...) for bits 0..4, from the DAC's netlist.

    A group ends in an sg13_lv_pmos with a channel terminal (its first or third node) on the bit node
    Bk; its m (1 if not given) is its count of units. Each bit must hold 2^k units; anything else
    raises ValueError."""
    found = [[] for _ in range(5)]
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5].lower() != "sg13_lv_pmos":
            continue
        bit = re.fullmatch(r"B([0-4])", words[1], re.I) or re.fullmatch(r"B([0-4])", words[3], re.I)
        if bit:
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[6:]).lower()))
            found[int(bit[1])].append(int(params.get("m", "1")))
    for k, units in enumerate(found):
        if sum(units) != 2 ** k:
            raise ValueError(f"bit {k}: the netlist's groups hold {sum(units)} units, not {2 ** k}")
    return tuple(tuple(units) for units in found)


def variance_weights(groups=UNITWISE):
    """A_k and B_k (module docstring) of a grouping: var(e_k) = a2 A_k + w2 B_k."""
    area, instance = np.zeros(5), np.zeros(5)
    for k in range(5):
        for bit, units in enumerate(groups):
            c = (1.0 / 2 ** k if bit == k else 0.0) - 1.0 / 31.0
            for n in units:
                area[k] += n * c * c
                instance[k] += n * n * c * c
    return area, instance


def bit_sigmas(samples):
    """Each bit's spread over several samples: sqrt(mean e_k^2), k = 0..4."""
    samples = [np.asarray(sample, dtype=float) for sample in samples]
    if not samples:
        raise ValueError("no samples")
    return np.sqrt(np.mean([bit_errors(sample) ** 2 for sample in samples], axis=0))


def unit_sigma(samples, groups=UNITWISE):
    """Estimate of one unit's relative sigma (drawn alone) from several samples' code currents.

    r_k = mean e_k^2 / A_k against rho_k = B_k / A_k: the straight line's value at rho = 1, or the
    mean of the r_k when every rho_k is the same (independent units)."""
    area, instance = variance_weights(groups)
    r = bit_sigmas(samples) ** 2 / area
    rho = instance / area
    if np.ptp(rho) < 1e-9:
        return float(math.sqrt(r.mean()))
    slope, intercept = np.polyfit(rho, r, 1)
    return float(math.sqrt(max(intercept + slope, 0.0)))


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
        groups = groups_of(NETLIST.read_text())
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
    samples = [current for _, current in results]
    spread = bit_sigmas(samples)
    sigma = unit_sigma(samples, groups)
    print(f"# {len(rows)} samples at {args.corner}: {where['process']}, {where['vdd']:g} V, {where['temp']:g} C")
    print("# units a group: " + ", ".join(f"bit {k} {'+'.join(str(n) for n in units)}" for k, units in enumerate(groups)))
    print(f"worst_dnl_carry_lsb = {carry[1]['dnl_carry_lsb']:.5f}")
    print(f"worst_dnl_carry_seed = {carry[0]}")
    print(f"worst_step_err_lsb = {step[1]['max_step_err_lsb']:.5f}")
    print(f"worst_step_err_seed = {step[0]}")
    for k in range(5):
        print(f"bit{k}_sigma_pct = {100 * spread[k]:.3f}")
    print(f"unit_sigma_pct = {100 * sigma:.3f}")
    print(f"lsb_mean_na = {lsbs.mean():.4f}")
    print(f"lsb_sigma_na = {lsbs.std(ddof=1) if len(lsbs) > 1 else 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
