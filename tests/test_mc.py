"""The model's search against the RTL, and the Monte Carlo's own arithmetic (kamsa.model.calibrate, kamsa.mc).

The FSM (rtl/kamsa_cal.sv) runs in Icarus on a plant of integer decisions (tests/tb_cal_plant.sv) for a
set of cases: offsets over and beyond the range, bit weights off their nominal values, the half unit,
and votes forced wrong (a wrong first sign among them); the model's search runs on the same plant, and
codes, sat and the strobe of done must agree case by case. A missing tool fails (never a skip).
"""

import json
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from kamsa import mc, model, spice

ROOT = spice.ROOT
NOMINAL = (1000, 2000, 4000, 8000, 16000)       # thousandths of an LSB


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: the FSM cannot run")
    return path


def rtl_results(cases, folder):
    """[(code, sat, done)] of the RTL on each case (offset, weights, half, flips)."""
    lines = []
    for offset, weights, half, flips in cases:
        lines.append(" ".join(str(x) for x in (offset, *weights, half, len(flips), *flips)))
    (folder / "cases.txt").write_text("\n".join(lines) + "\n")
    vvp = folder / "tb.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / "tests" / "tb_cal_plant.sv"),
                           str(ROOT / "rtl" / "kamsa_cal.sv")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(vvp), f"+cases={folder / 'cases.txt'}"], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^case (\d+) code (-?\d+) sat (\d) done (\d+)$", done.stdout, re.M)
    assert re.search(rf"^cases = {len(cases)}$", done.stdout, re.M), done.stdout[-2000:]
    assert [int(number) for number, *_ in found] == list(range(len(cases)))
    return [(int(code), int(sat), int(strobe)) for _, code, sat, strobe in found]


def model_results(cases):
    """The same cases through kamsa.model.calibrate, all at once."""
    n = len(cases)
    offset = np.array([case[0] for case in cases], float)
    weights = np.array([case[1] for case in cases], float)
    half = np.array([case[2] for case in cases], float)
    flips = np.zeros((n, 128), bool)
    for i, case in enumerate(cases):
        flips[i, list(case[3])] = True

    def offset_of(sign, magnitude, on):
        bits = (np.asarray(magnitude)[:, None] >> np.arange(5)) & 1
        total = (bits * weights).sum(axis=1)
        return offset + np.where(sign, -total, total) + np.where(on, np.where(sign, half, -half), 0.0)

    found = model.calibrate(offset_of, lambda v, strobe: (v > 0) ^ flips[:, strobe], n)
    return list(zip(found.code.tolist(), found.sat.astype(int).tolist(), found.done.tolist())), found


def cases_of(seed=7, count=240):
    """Known cases first, then random ones (odd offsets and even weights: no sum is ever 0)."""
    cases = [(3301, NOMINAL, 500, ()), (-3301, NOMINAL, 500, ()), (40001, NOMINAL, 500, ()), (-40001, NOMINAL, 500, ()),
             (101, NOMINAL, 500, (49, 50)),            # a wrong first sign: re-vote, repeated search, code 0
             (-701, NOMINAL, 500, (49, 51)),           # a wrong first sign on a larger offset
             (101, NOMINAL, 500, ()),                  # magnitude 0, the re-vote agrees: done on 75
             (15501, (1000, 2000, 4000, 8000, 15000), 500, ())]    # bit 4 one unit short: code -17 (bits 4 and 0) holds 16 units
    rng = np.random.default_rng(seed)
    for _ in range(count):
        offset = int(rng.integers(-36000, 36000)) * 2 + 1
        weights = tuple(int(round(w * (1 + rng.normal(0, 0.05)) / 2)) * 2 for w in NOMINAL)
        half = int(rng.integers(200, 400)) * 2
        flips = tuple(sorted(set(int(x) for x in rng.integers(49, 95, size=rng.integers(0, 4)))))
        cases.append((offset, weights, half, flips))
    return cases


def test_model_search_equals_rtl(tmp_path):
    cases = cases_of()
    expected = rtl_results(cases, tmp_path)
    got, _ = model_results(cases)
    # the known answers first (a factor of 2 or a swapped sign in either would fail here)
    assert expected[:8] == [(-3, 0, 72), (3, 0, 72), (-31, 1, 72), (31, 1, 72), (0, 0, 95), (1, 0, 95), (0, 0, 75), (-17, 0, 72)]
    mismatched = [(i, cases[i], expected[i], got[i]) for i in range(len(cases)) if expected[i] != got[i]]
    assert not mismatched, mismatched[:5]
    # the random set reaches every ending: saturation, the re-vote agreeing, the repeated search
    assert {done for _, _, done in expected} == {72, 75, 95} and any(sat for _, sat, _ in expected)


def test_votes_and_wrong_votes_are_counted():
    # 8 cases: each search takes 3 + 15 votes; the two with magnitude 0 vote 3 more, and one of them
    # searches again (15 more); the flipped strobes count as wrong votes
    cases = [(3301, NOMINAL, 500, ()), (101, NOMINAL, 500, (49, 50)), (101, NOMINAL, 500, ())]
    _, found = model_results(cases)
    assert found.votes == 3 * 18 + 2 * 3 + 15
    assert found.wrong == 2


def test_read_error_rate_known_answers():
    assert mc.read_error_rate([0.0], 1e-3) == pytest.approx(1.349898e-3, rel=1e-5)     # Phi(-3)
    # a residual of +1 mV: (Phi(-4) + Phi(-2)) / 2, the same for -1 mV (both orders)
    both = (3.167124e-5 + 2.275013e-2) / 2
    assert mc.read_error_rate([1e-3], 1e-3) == pytest.approx(both, rel=1e-5)
    assert mc.read_error_rate([-1e-3], 1e-3) == pytest.approx(both, rel=1e-5)
    with pytest.raises(mc.McError):
        mc.read_error_rate([0.0], 0.0)


def test_summary_and_record_keys(tmp_path):
    record = {"corner": "tt", "n": 2, "seed": 1, "seconds": 1.0, "raw_mv": [1.0, -2.0], "residual_mv": [0.1, -0.3],
              "within_1p2_share": 1.0, "wrong_votes": 3, "votes": 36, "saturated": 0, "read_error_rate_3mv": 1e-9,
              "params": {"gain": 12.0, "gain_strobe": 11.2, "lsb_mv": 0.26, "noise_mv": 0.18, "sigma_raw_mv": 0.7,
                         "sigma_latch_seeds": 10}}
    lines = mc.summary(record)
    assert "(at the strobe 11.2)" in lines[0] and "gain 12 " in lines[0]
    assert "tt_residual_worst_mv = 0.3" in lines and "tt_raw_worst_mv = 2" in lines
    assert "tt_wrong_votes = 3 of 36" in lines


def test_latch_sigma_goes_to_the_input_through_the_gain_at_the_strobe():
    # test_model's model (A = 10, A_s = 8) with a latch sigma of 80 mV at its inputs, far above the rest: the
    # raw offset's spread is 80 mV / 8 = 10 mV (8 mV were it divided by A)
    from test_model import params
    p = params()
    p.sigma_latch_v, p.vn_rms_v = 80e-3, 0.2e-3
    rest = math.sqrt(sum(value ** 2 for name, value in p.sigmas().items() if name != "latch"))
    result = mc.run(p, 20000, 1)
    raw = np.array(result["raw_mv"])
    assert raw.std() == pytest.approx(math.hypot(10.0, rest * 1e3), rel=0.03)
    assert model.parameter_lines(p)[1] == "gain_strobe = 8"
