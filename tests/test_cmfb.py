"""The cmfb bench's loop-gain measurement (its probe and .control section) on a loop of known gain.

The circuit part of benches/cmfb.sp is replaced by two ideal transconductance stages whose return ratio
is known in closed form; the probe and the measurement section are the deck's own, unchanged.
"""

import math


import numpy as np
import pytest

from kamsa import spice

G1, R1, C1 = 1e-3, 10e3, 0.159e-12          # inverting first stage, pole near 100 MHz
G2, R2, C2, CL = 1e-3, 100e3, 10e-12, 5.9e-12   # second stage into CMO (dominant pole 100 kHz); CL at CMG


def known_loop():
    """T(f) = G1 Z1 G2 / (1/R2 + s (C2 + CL)), and its phase margin."""
    f = np.logspace(2, 10, 200001)
    s = 2j * math.pi * f
    t = G1 * R1 / (1 + s * R1 * C1) * G2 / (1 / R2 + s * (C2 + CL))
    k = int(np.argmin(abs(abs(t) - 1)))
    return 20 * math.log10(abs(t[0])), 180 + math.degrees(np.unwrap(np.angle(t))[k]), f[k] / 1e6


def deck(tmp_path, gain_sign=1):
    text = (spice.ROOT / "benches" / "cmfb.sp").read_text()
    head, rest = text.split("* --- circuit", 1)
    _, measurement = rest.split("* --- measurement", 1)
    circuit = f"""* --- circuit: two ideal stages of known gain
G1 a 0 cmg 0 {gain_sign * G1}
R1 a 0 {R1}
C1 a 0 {C1}
G2 0 cmo a 0 {G2}
R2 cmo 0 {R2}
C2 cmo 0 {C2}
CL cmg 0 {CL}
RL cmg 0 1e15
VSUP vdd 0 {{vdd}}
RSUP vdd 0 1k
"""
    path = tmp_path / "cmfb_known.sp"
    path.write_text(head + circuit + "* --- measurement" + measurement)
    return path



def test_known_loop(tmp_path):
    dc_db, pm, ugf = known_loop()
    log = spice.run(deck(tmp_path), spice.corner("tt"), tmp_path / "run")
    got = {name: values[-1] for name, values in spice.figures(log).items()}
    assert got["t_dc_db"] == pytest.approx(dc_db, abs=0.1)          # 60 dB
    assert got["ugf_mhz"] == pytest.approx(ugf, rel=0.02)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert 20 < pm < 70                                              # a margin that a sign slip would move


def test_positive_feedback_shows_as_negative_gain(tmp_path):
    log = spice.run(deck(tmp_path, gain_sign=-1), spice.corner("tt"), tmp_path / "run")
    got = {name: values[-1] for name, values in spice.figures(log).items()}
    # T is then negative at DC: positive feedback, which must print a failing (negative) margin
    assert got["pm_deg"] < 0
