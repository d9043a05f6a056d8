"""The model's Monte Carlo over mismatch and the noise of every vote, at each corner (`make mc N=10000`).

At each corner the block benches of kamsa/model.py give the parameters (kamsa.model.measure: dac.sp,
fold.sp, blk_preamp.sp, strobe_gain.sp, noise.sp, latch.sp, at the corner's process, supply and
temperature, the schematics in circuits/), and the latch's own offset sigma comes from its block bench
over mismatch seeds (kamsa/latch_offset.py: benches/latch.sp with a 32 mV ramp in 1 mV steps, each
seed's trip point; the sample sigma) in place of the model's kit estimate of its input pair alone. As
in the model's (1), the latch's trip point and that sigma are taken to the input through A_s, the gain
at the strobe with the preamplifier's equalizer running (strobe_gain.sp), not the DC gain A, and the
equalizer's d_eq enters with them. Then, for n samples of
one fixed seed (numpy's default generator; the mismatch draws first, in kamsa.model.draws' order, then
each vote's noise in the order of the search):

    raw_mv         vos(0, h = 0): the offset before the trim (kamsa.model.offset)
    codes          the FSM's search (kamsa.model.calibrate, rtl/kamsa_cal.sv's algorithm) with each vote
                   decided on vos + n, n Gaussian of sigma noise_mv (benches/noise.sp)
    residual_mv    vos at the final code, half unit off
    within_1p2_share   the share of samples with |residual| <= 1.2 mV (the offset row's limit)
    wrong_votes, votes   votes whose noisy decision differs from the noise-free one, and all votes
    saturated      samples whose code ended at +-31
    read_error_rate_3mv   the mean over samples of the chance that a read at +3 or -3 mV (each half the
                   reads) decides wrong: (Phi(-(3 mV + r) / vn) + Phi(-(3 mV - r) / vn)) / 2, r the
                   residual

Each corner's results go to OUT/CORNER.json (corner, n, seed, command, params, raw_mv, residual_mv,
codes, within_1p2_share, wrong_votes, votes, saturated, read_error_rate_3mv, and more) and a summary is
printed. Block decks run one thread each, at most two at once (--jobs).

    python -m kamsa.mc [--corners "tt slow fast"] [--n 10000] [--seed 1] [--jobs 2] [--latch-seeds 1-10]
                       [--out build/mc]
"""

import argparse
import json
import math
import shlex
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from kamsa import dacstep, latch_offset, model, spice, trim

READ_MV = 3.0
WITHIN_MV = 1.2
LATCH_RAMP_MV, LATCH_COUNT = 32.0, 33


class McError(RuntimeError):
    """A block bench failed or a result can't be trusted: no Monte Carlo."""


def read_error_rate(residual_v, noise_v, read_v=READ_MV * 1e-3):
    """The mean chance of a wrong read at +read_v or -read_v (half the reads each) with Gaussian noise."""
    residual_v = np.asarray(residual_v, float)
    if not noise_v > 0:
        raise McError(f"the noise sigma {noise_v:g} V is not positive")
    return float(np.mean(0.5 * (ndtr(-(read_v + residual_v) / noise_v) + ndtr(-(read_v - residual_v) / noise_v))))


def run(p, n, seed):
    """The Monte Carlo on the model p (kamsa.model.Params): a dict of the results (mV, counts)."""
    rng = np.random.default_rng(seed)
    z = model.draws(n, p.sizes, rng)
    noise = p.vn_rms_v
    if not noise > 0:
        raise McError("no noise figure: noise.sp was not run")
    raw = model.offset(p, np.zeros(n, bool), np.zeros(n, int), False, z)
    found = model.calibrate(lambda s, m, h: model.offset(p, s, m, h, z),
                            lambda v, strobe: v + noise * rng.standard_normal(n) > 0, n)
    residual = model.offset(p, found.sign, found.magnitude, False, z)
    return {"raw_mv": (raw * 1e3).tolist(), "residual_mv": (residual * 1e3).tolist(), "codes": found.code.tolist(),
            "within_1p2_share": float(np.mean(np.abs(residual) <= WITHIN_MV * 1e-3)),
            "wrong_votes": int(found.wrong), "votes": int(found.votes), "saturated": int(found.sat.sum()),
            "read_error_rate_3mv": read_error_rate(residual, noise),
            "done_strobes": {str(k): int(v) for k, v in zip(*np.unique(found.done, return_counts=True))}}


def latch_sigma(where, seeds, out, jobs):
    """The latch's offset sigma at its inputs (V) over mismatch seeds, and each seed's trip point (mV)."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        found = list(pool.map(lambda seed: latch_offset.run_seed(where, seed, out, LATCH_RAMP_MV, LATCH_COUNT), seeds))
    trips = [trip for trip, _ in found]
    _, sigma = latch_offset.spread(trips)
    return sigma * 1e-3, trips


def params_dict(p):
    """The model's parameters as {name: number}, from its figure lines."""
    found = {}
    for line in model.parameter_lines(p):
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def corner_run(corner, n, seed, seeds, jobs, out, command):
    """Parameters at one corner, then the Monte Carlo; writes OUT/CORNER.json and returns its dict."""
    start = time.monotonic()
    folder = Path(out) / corner
    setup = trim.Setup.standalone(corner, None, folder)
    where = spice.corner(corner)
    sizes, coeff = model.Sizes.read(), model.kit_mismatch(model.kit_mismatch_file().read_text())
    p = model.measure(model.Kit(setup, corner), where["temp"], sizes, coeff)
    kit_sigma = p.sigma_latch_v
    p.sigma_latch_v, trips = latch_sigma(where, seeds, folder / "latch", jobs)
    results = run(p, n, seed)
    params = params_dict(p)
    params.update({"sigma_latch_kit_pair_mv": kit_sigma * 1e3, "sigma_latch_seeds": len(seeds)})
    record = {"corner": corner, "n": n, "seed": seed, "command": command, "params": params,
              "source": "model (kamsa/model.py) with parameters from the block benches on the schematics in circuits/",
              "latch_trips_mv": trips, **results, "seconds": round(time.monotonic() - start, 1)}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / f"{corner}.json").write_text(json.dumps(record) + "\n")
    return record


def summary(record):
    """The printed lines of one corner's record."""
    raw, residual = np.array(record["raw_mv"]), np.array(record["residual_mv"])
    p = record["params"]
    return [f"# {record['corner']}: n = {record['n']}, seed = {record['seed']} ({record['seconds']:.0f} s); "
            f"gain {p['gain']:.4g} (at the strobe {p['gain_strobe']:.4g}), lsb {p['lsb_mv']:.4g} mV, "
            f"noise {p['noise_mv']:.4g} mV rms, "
            f"sigma_raw (model, latch from {p['sigma_latch_seeds']:g} seeds) {p['sigma_raw_mv']:.4g} mV",
            f"{record['corner']}_raw_sigma_mv = {raw.std(ddof=1):.4g}",
            f"{record['corner']}_raw_worst_mv = {np.max(np.abs(raw)):.4g}",
            f"{record['corner']}_residual_sigma_mv = {residual.std(ddof=1):.4g}",
            f"{record['corner']}_residual_worst_mv = {np.max(np.abs(residual)):.4g}",
            f"{record['corner']}_within_1p2_share = {record['within_1p2_share']:.6g}",
            f"{record['corner']}_wrong_votes = {record['wrong_votes']} of {record['votes']}",
            f"{record['corner']}_saturated = {record['saturated']}",
            f"{record['corner']}_read_error_rate_3mv = {record['read_error_rate_3mv']:.3g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="tt slow fast")
    parser.add_argument("--n", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--latch-seeds", default="1-10")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "mc"))
    args = parser.parse_args(argv)
    command = "python -m kamsa.mc " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    try:
        corners = args.corners.split()
        known = spice.corners()
        if not corners or any(corner not in known for corner in corners):
            raise McError(f"corners {args.corners!r}: each must be one of {', '.join(known)}")
        if args.n < 1:
            raise McError(f"n = {args.n}: at least one sample")
        seeds = dacstep.seeds(args.latch_seeds)
        if len(seeds) < 2:
            raise McError("the latch's sigma needs two seeds at least")
        print(f"# {command}: seed {args.seed}, n {args.n}")
        for corner in corners:
            record = corner_run(corner, args.n, args.seed, seeds, args.jobs, args.out, command)
            for line in summary(record):
                print(line, flush=True)
    except (McError, model.ModelError, trim.BenchError, spice.SimError, latch_offset.OffsetError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
