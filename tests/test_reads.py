"""The read checker (kamsa.reads, DR8) on synthetic strobes with known answers (tests/cases)."""

from pathlib import Path

import numpy as np
import pytest

from kamsa import reads, waves

CASES = Path(__file__).resolve().parent / "cases"
WINDOW = 10 * 50e-9          # ten reads of 50 ns; the files run one period more


def check(name):
    return reads.check_file(CASES / f"reads_{name}.txt", 0, WINDOW, vdd=1.2)


def test_known_edges():
    found = check("ok")
    assert (found.reads, found.errors, found.late) == (10, 0, 0)
    assert found.t_dec_ns == pytest.approx(1.2, abs=0.02)


def test_worst_decision_time_in_either_order():
    assert check("worst_late").t_dec_ns == pytest.approx(2.0, abs=0.02)     # slow read early in the run
    assert check("worst_early").t_dec_ns == pytest.approx(2.0, abs=0.02)    # slow read late in the run


def test_missing_toggle_is_an_error():
    found = check("missing")
    assert (found.errors, found.late) == (1, 0)
    assert found.wrong_at[0] == pytest.approx(4 * 50e-9, abs=1e-9)


def test_swapped_sign_fails_every_read():
    found = check("swapped")
    assert found.errors == 10 and found.fails == 10


def test_slow_decisions_are_late():
    found = check("slow")
    assert found.errors == 0 and found.late >= 9
    assert found.t_dec_ns == pytest.approx(3.5, abs=0.02)


def test_held_output_after_a_correct_read_of_the_other_sign_is_late():
    data = waves.read(CASES / "reads_ok.txt", "v(strobe)", "v(dout)", "vin")
    time, strobe, dout, vin = data["time"], data["v(strobe)"], data["v(dout)"].copy(), data["vin"].copy()
    # read 5 (edge at 250 ns) expects 0 after a 1; make the input of read 5 a +3 mV one too, so DOUT's held 1
    # is right, and the read after it (expects 0 again after 1) still toggles
    hold = (time >= 200e-9 + 2.05e-9) & (time < 250e-9 + 2.05e-9)
    vin[hold] = 3e-3
    dout[(time >= 250e-9) & (time < 300e-9 + 0.5e-9)] = 1.2
    found = reads.check(time, strobe, dout, vin, 1.2, 0, WINDOW)
    assert found.errors == 0 and found.late == 0          # same sign twice: holding is right
    vin2 = data["vin"].copy()
    found = reads.check(time, strobe, dout, vin2, 1.2, 0, WINDOW)
    assert found.errors == 1                              # the held 1 is wrong when 0 was expected


def test_truncated_and_garbled_inputs_fail(tmp_path):
    text = (CASES / "reads_ok.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[: len(text) // 3])
    with pytest.raises(waves.WaveError):
        reads.check_file(tmp_path / "cut.txt", 0, WINDOW, vdd=1.2)
    (tmp_path / "bad.txt").write_text(text.replace("e-", "q-", 5))
    with pytest.raises(waves.WaveError, match="not a number"):
        reads.check_file(tmp_path / "bad.txt", 0, WINDOW, vdd=1.2)
    with pytest.raises(waves.WaveError, match="no STROBE edge"):
        reads.check_file(CASES / "reads_ok.txt", 520e-9, 540e-9, vdd=1.2)


def test_supply_waveform_sets_the_threshold():
    data = waves.read(CASES / "reads_ok.txt", "v(strobe)", "v(dout)", "vin")
    supply = np.full(data["time"].shape, 1.2)
    found = reads.check(data["time"], data["v(strobe)"], data["v(dout)"], data["vin"], supply, 0, WINDOW)
    assert found.errors == 0 and found.t_dec_ns == pytest.approx(1.2, abs=0.02)


def test_early_toggle_after_a_correct_read_of_the_other_sign_is_late():
    # read 4 (edge at 200 ns) expects 1 and holds it; read 5 (250 ns) expects 0. Here DOUT falls 0.5 ns
    # before read 5's edge: read 4 still held its 1 at 249 ns (correct), and read 5 finds DOUT at 0 with no
    # edge of its own, the branch "held after a correct read of the other sign": late, not an error
    data = waves.read(CASES / "reads_ok.txt", "v(strobe)", "v(dout)", "vin")
    time, strobe, dout, vin = data["time"], data["v(strobe)"], data["v(dout)"].copy(), data["vin"]
    dout[(time >= 249.5e-9) & (time < 300e-9)] = 0.0
    found = reads.check(time, strobe, dout, vin, 1.2, 0, WINDOW)
    assert (found.errors, found.late) == (0, 1)
    assert found.late_at[0] == pytest.approx(250e-9, abs=1e-9)


def test_run_of_one_sign_is_held_and_judged_by_its_level():
    # reads 4, 5 and 6 all +3 mV: DOUT holds 1 from read 4 on, no late read; then DOUT dropping in read 6's
    # period (a held read that loses its level) is an error
    data = waves.read(CASES / "reads_ok.txt", "v(strobe)", "v(dout)", "vin")
    time, strobe, dout, vin = data["time"], data["v(strobe)"], data["v(dout)"].copy(), data["vin"].copy()
    vin[(time >= 200e-9 + 2.05e-9) & (time < 300e-9 + 2.05e-9)] = 3e-3
    dout[(time >= 200e-9 + 1.5e-9) & (time < 350e-9 + 1.0e-9)] = 1.2
    found = reads.check(time, strobe, dout, vin, 1.2, 0, WINDOW)
    assert (found.errors, found.late) == (0, 0)
    dout[(time >= 320e-9) & (time < 350e-9)] = 0.0
    found = reads.check(time, strobe, dout, vin, 1.2, 0, WINDOW)
    assert found.errors == 1 and found.wrong_at[0] == pytest.approx(300e-9, abs=1e-9)
