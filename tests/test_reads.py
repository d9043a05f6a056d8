"""The read checker (kamsa.reads, DR8) on synthetic strobes with known answers (tests/cases)."""

from pathlib import Path

import numpy as np
import pytest

from kamsa import reads, waves

VDD = 1.2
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


def test_slow_decisions_are_late_and_wrong():
    # every read decides 3.5 ns after its edge: late, and wrong too, since DOUT is still on the wrong side at
    # the hold's start (edge + 3 ns); fails counts each of these reads once
    found = check("slow")
    assert (found.errors, found.late, found.fails) == (10, 10, 10)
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


def test_supply_waveform_is_compared_sample_by_sample():
    # read 2 (expects 1) holds DOUT at 0.65 V: above VDD/2 at 1.2 V, below it while VDD is 1.4 V
    time, strobe, dout, vin = ok_run()
    hold = (time >= 104e-9) & (time <= 148e-9)
    dout[hold] = 0.65
    supply = np.full(time.shape, VDD)
    assert reads.check(time, strobe, dout, vin, supply, 0, WINDOW).errors == 0
    supply[(time >= 120e-9) & (time <= 130e-9)] = 1.4
    found = reads.check(time, strobe, dout, vin, supply, 0, WINDOW)
    assert found.errors == 1 and found.wrong_at[0] == pytest.approx(100e-9, abs=1e-9)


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


def ok_run():
    data = waves.read(CASES / "reads_ok.txt", "v(strobe)", "v(dout)", "vin")
    return data["time"], data["v(strobe)"], data["v(dout)"].copy(), data["vin"]


def plant(time, strobe, dout, vin, start, stop):
    """The run with DOUT on the other side of VDD/2 from start to stop: the grid gets points 1 ps on either
    side of both ends, so that the planted span is exactly [start, stop] and the other signals keep their
    shape."""
    marks = np.array([start - 1e-12, start, stop, stop + 1e-12])
    new = np.union1d(time, marks)
    strobe, dout, vin = (np.interp(new, time, wave) for wave in (strobe, dout, vin))
    span = (new >= start) & (new <= stop)
    dout[span] = VDD - dout[span]
    return new, strobe, dout, vin


EDGES = 50e-9 * np.arange(10) + 0.05e-9     # the STROBE edges of the case files (50 % of a 0.1 ns rise)


def test_wrong_late_in_every_hold_is_an_error_at_every_read():
    # DOUT is right 20 ns after each edge and wrong from 30 to 45 ns after it
    time, strobe, dout, vin = ok_run()
    for edge in EDGES:
        time, strobe, dout, vin = plant(time, strobe, dout, vin, edge + 30e-9, edge + 45e-9)
    found = reads.check(time, strobe, dout, vin, VDD, 0, WINDOW)
    assert (found.reads, found.errors, found.late, found.fails) == (10, 10, 0, 10)
    assert found.wrong_at == pytest.approx(list(EDGES), abs=1e-12)


@pytest.mark.parametrize("start", [320e-9, 321e-9, 340e-9])
def test_drop_anywhere_in_a_held_read_is_one_error(start):
    # reads 4, 5 and 6 all +3 mV: DOUT holds 1 from read 4 on; a drop from `start` to 349.5 ns falls in
    # read 6's hold (303.05 to 349.05 ns): one error, at read 6
    time, strobe, dout, vin = ok_run()
    vin = vin.copy()
    vin[(time >= 200e-9 + 2.05e-9) & (time < 300e-9 + 2.05e-9)] = 3e-3
    dout[(time >= 200e-9 + 1.5e-9) & (time < 350e-9 + 1.0e-9)] = VDD
    time, strobe, dout, vin = plant(time, strobe, dout, vin, start, 349.5e-9)
    found = reads.check(time, strobe, dout, vin, VDD, 0, WINDOW)
    assert (found.errors, found.late) == (1, 0)
    assert found.wrong_at[0] == pytest.approx(300e-9, abs=1e-9)


def test_short_glitch_in_a_hold_is_an_error():
    # 0.2 ns on the wrong side, 30 ns into read 2's hold (read 2 expects 1)
    found = reads.check(*plant(*ok_run(), 130e-9, 130.2e-9), VDD, 0, WINDOW)
    assert (found.errors, found.late) == (1, 0)
    assert found.wrong_at[0] == pytest.approx(100e-9, abs=1e-9)


def test_glitch_before_the_decision_limit_is_no_error():
    # read 2 toggles 1.2 ns after its edge, then glitches back for 0.2 ns at 2.0 ns: over by edge + 3 ns
    found = reads.check(*plant(*ok_run(), 102.0e-9, 102.2e-9), VDD, 0, WINDOW)
    assert (found.errors, found.late, found.fails) == (0, 0, 0)
    assert found.t_dec_ns == pytest.approx(1.2, abs=0.02)
    # the same glitch from edge + 3.1 ns is in the hold
    found = reads.check(*plant(*ok_run(), 103.15e-9, 103.35e-9), VDD, 0, WINDOW)
    assert found.errors == 1 and found.wrong_at[0] == pytest.approx(100e-9, abs=1e-9)


def test_last_read_is_judged_to_49_ns():
    # the last read of the window (read 9, edge 450.05 ns, expects 0) holds until 499.05 ns
    found = reads.check(*plant(*ok_run(), 495.05e-9, 499.0e-9), VDD, 0, WINDOW)
    assert found.errors == 1 and found.wrong_at[0] == pytest.approx(450e-9, abs=1e-9)
    # after the hold's end and before the next edge, DOUT is no longer read 9's
    found = reads.check(*plant(*ok_run(), 499.2e-9, 499.9e-9), VDD, 0, WINDOW)
    assert found.errors == 0


def test_hold_end_between_samples_is_interpolated():
    # the last read (edge 450.05 ns, expects 0, hold to 499.05 ns): DOUT's samples are right at 498.5 ns and
    # wrong at 499.5 ns, with none between; the line between them is past VDD/2 at the hold's end, where
    # no sample lies (0.55 x 1.2 V = 0.66 V)
    time, strobe, dout, vin = ok_run()
    keep = (time <= 498.5e-9) | (time >= 499.5e-9)
    grid = np.union1d(time[keep], [498.5e-9, 499.5e-9])
    strobe, dout, vin = (np.interp(grid, time, wave) for wave in (strobe, dout, vin))
    dout[(grid >= 499.5e-9) & (grid < 500e-9)] = VDD
    assert not np.any((grid > 498.5e-9) & (grid < 499.5e-9))
    found = reads.check(grid, strobe, dout, vin, VDD, 440e-9, WINDOW)
    assert (found.reads, found.errors) == (1, 1)


def test_waveform_that_ends_before_the_last_hold_fails():
    time, strobe, dout, vin = ok_run()
    # the window [440, 460) ns holds one read, at 450.05 ns: its hold ends at 499.05 ns
    cut = time <= 499.0e-9
    with pytest.raises(waves.WaveError, match="hold"):
        reads.check(time[cut], strobe[cut], dout[cut], vin[cut], VDD, 440e-9, 460e-9)
    cut = time <= 499.1e-9
    found = reads.check(time[cut], strobe[cut], dout[cut], vin[cut], VDD, 440e-9, 460e-9)
    assert (found.reads, found.errors) == (1, 0)


def test_each_read_keeps_its_edge_delay_and_level():
    found = check("worst_late")
    assert len(found.edges) == len(found.delays) == len(found.levels) == 10
    assert np.allclose(found.edges, 0.05e-9 + 50e-9 * np.arange(10), atol=0.02e-9)
    expected = [1.0] * 10
    expected[3], expected[6] = 2.0, 1.5
    assert np.allclose(np.array(found.delays) * 1e9, expected, atol=0.02)
    assert found.levels == [True, False] * 5
    held = check("missing")                       # read 4 holds its level: no decision time
    assert np.isnan(held.delays[4]) and held.levels[4] == held.levels[3] is False
    assert check("swapped").levels == [False, True] * 5
