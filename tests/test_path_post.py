"""The path and ripple benches' figures (kamsa.path_post) on a synthetic run with known answers."""

import math

import numpy as np
import pytest

from kamsa import path_post, waves

PERIOD = 50e-9


def run(path, done_at=4.5e-6, release=0.9e-6, wrong=(), slow=(), end=8.05e-6, glitch=True, moved=None, large=None):
    """VDD ramps to 1.2 V in 1 us; STROBE rises at 10 ns + k 50 ns; reads alternate from done on.

    moved: (time, supply) at which VDD steps to another level after calibration, as in the shift bench.
    large: {read's edge index: |difference| in V} for reads larger than 3 mV (of the read's own sign).
    """
    time = np.unique(np.concatenate([np.arange(0, end, 0.5e-9)]))
    vdd = np.minimum(time / 1e-6, 1.0) * 1.2
    if moved is not None:
        vdd = np.where(time >= moved[0], moved[1], vdd)
    phase = np.mod(time - 10e-9, PERIOD)
    strobe = np.where((phase >= 0) & (phase < 25e-9) & (time >= 10e-9), vdd, 0.0)
    rst = np.where(time >= release, vdd, 0.0)
    done = np.where(time >= done_at, vdd, 0.0)
    if glitch:                      # kit cells follow the low supply up at first
        rst[time < 0.2e-6] = vdd[time < 0.2e-6]
        done[time < 0.2e-6] = vdd[time < 0.2e-6]
    k = np.floor((time - 10e-9 - 2e-9) / PERIOD) + 1          # the read that the input is set for
    vin = np.where(k % 2 == 0, 3e-3, -3e-3)
    for n, size in (large or {}).items():
        vin = np.where(k == n, size if n % 2 == 0 else -size, vin)
    dout = np.zeros_like(time)
    edges = 10e-9 + PERIOD * np.arange(0, int(end / PERIOD) + 1)
    level = 0.0
    for n, edge in enumerate(edges):
        if edge < done_at:
            continue
        want = 1.0 if n % 2 == 0 else 0.0
        if n in wrong:
            want = level
        delay = 3.5e-9 if n in slow else 1.5e-9      # on the 0.5 ns grid
        dout[time >= edge + delay] = want
        level = want
    dout = dout * vdd
    with open(path, "w") as stream:
        stream.write(" time v(vdd) v(strobe) v(dout) v(done) v(rst_n) vin\n")
        for row in zip(time, vdd, strobe, dout, done, rst, vin):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_known_run(tmp_path):
    found = path_post.figures(run(tmp_path / "p.txt"), 8.0e-6, 40)
    assert found["t_cal_us"] == pytest.approx(3.6, abs=0.002)      # 4.5 us - 0.9 us, not the early glitch
    assert found["reads"] == 70                                     # edges at 4.51 .. 7.96 us
    assert (found["errors"], found["late"], found["fails"]) == (0, 0, 0)
    assert found["t_dec_ns"] == pytest.approx(1.5, abs=0.05)


def test_reads_after_a_large_read_are_counted_apart(tmp_path):
    # the edge of index n rises at 10 ns + n 50 ns: large reads at edges 100 and 110, the read after the
    # first (101) wrong, and 120 wrong after a 3 mV read; 9 mV at edge 130 is not a large read
    found = path_post.figures(run(tmp_path / "p.txt", large={100: 350e-3, 110: 50e-3, 130: 9e-3}, wrong=(101, 120)),
                              8.0e-6, 40)
    assert found["after_large_reads"] == 2
    assert found["after_large_fails"] == 1
    assert found["fails"] == 2 and found["errors"] == 2
    swapped = path_post.figures(run(tmp_path / "q.txt", large={100: 350e-3, 110: 50e-3}, wrong=(111,)), 8.0e-6, 40)
    assert (swapped["after_large_reads"], swapped["after_large_fails"]) == (2, 1)
    plain = path_post.figures(run(tmp_path / "r.txt"), 8.0e-6, 40)
    assert (plain["after_large_reads"], plain["after_large_fails"]) == (0, 0)


def test_wrong_and_late_reads_count(tmp_path):
    # the slow reads (3.5 ns) are late, and wrong too: DOUT is on the wrong side at edge + 3 ns, the start of
    # their hold; fails counts each read once
    found = path_post.figures(run(tmp_path / "p.txt", wrong=(100,), slow=(120, 130)), 8.0e-6, 40)
    assert found["errors"] == 3 and found["late"] == 2 and found["fails"] == 3
    assert found["t_dec_ns"] == pytest.approx(3.5, abs=0.05)


def test_count_takes_exactly_that_many_reads(tmp_path):
    # done at 4.5 us: the first read is edge 90 (4.51 us), the 70th is edge 159
    late_last = run(tmp_path / "p.txt", slow=(160,), end=8.3e-6)
    assert path_post.figures(late_last, 8.25e-6, 40, count=70)["late"] == 0
    assert path_post.figures(late_last, 8.25e-6, 40, count=71)["late"] == 1
    assert path_post.figures(run(tmp_path / "q.txt", slow=(159,), end=8.3e-6), 8.25e-6, 40, count=70)["late"] == 1
    short = path_post.figures(late_last, 8.25e-6, 40, count=100)
    # 75 reads came (edges 90 .. 164, the last at 8.21 us); the 25 missing ones are errors, and one read
    # (edge 160) is late and wrong at the start of its hold: an error and a late read, one failure
    assert (short["reads"], short["errors"], short["late"], short["fails"]) == (75, 26, 1, 26)


def test_count_takes_only_reads_whose_hold_is_in_the_file(tmp_path):
    # the file ends at 8.24 us: edge 164 (8.21 us) has only 30 ns of its hold in it, so it is missing
    # (74 reads, edges 90 .. 163), not judged on part of its hold
    cut = run(tmp_path / "p.txt", end=8.2405e-6)
    found = path_post.figures(cut, 8.24e-6, 40, count=100)
    assert (found["reads"], found["errors"], found["fails"]) == (74, 26, 26)


def test_path_run_that_ends_inside_the_last_hold_fails(tmp_path):
    # the last read before 8.0 us is at 7.96 us, its hold ends at 8.009 us: a run to 8.005 us can't judge it
    with pytest.raises(waves.WaveError, match="hold"):
        path_post.figures(run(tmp_path / "p.txt", end=8.005e-6), 8.0e-6, 40)
    assert path_post.main([str(tmp_path), "--file", "p.txt"]) == 1


def test_calibration_that_never_ends_fails(tmp_path):
    found = path_post.figures(run(tmp_path / "p.txt", done_at=9e-6), 8.0e-6, 40)
    # every expected read is missing, so wrong, and the calibration itself fails
    assert (found["reads"], found["errors"], found["fails"]) == (0, 40, 41) and math.isnan(found["t_cal_us"])
    found = path_post.figures(run(tmp_path / "q.txt", done_at=12e-6, end=11e-6), 10.8e-6, 40, count=100)
    assert (found["reads"], found["errors"], found["fails"]) == (0, 100, 101)


def test_too_few_reads_before_stop_are_errors(tmp_path):
    # done at 7.5 us: edges 150 .. 159 (7.51 .. 7.96 us) are judged up to 8 us: 10 reads of the 40 expected
    found = path_post.figures(run(tmp_path / "p.txt", done_at=7.5e-6), 8.0e-6, 40)
    assert (found["reads"], found["errors"], found["late"], found["fails"]) == (10, 30, 0, 30)
    # all 40 there: none missing
    found = path_post.figures(run(tmp_path / "q.txt", done_at=4.5e-6), 8.0e-6, 40)
    assert (found["reads"], found["errors"], found["fails"]) == (70, 0, 0)


def test_no_read_after_done_with_a_count_is_all_errors(tmp_path):
    # done rises 10 ns before the file ends: no STROBE edge follows it
    found = path_post.figures(run(tmp_path / "p.txt", done_at=8.04e-6, end=8.05e-6), 8.0e-6, 40, count=100)
    assert (found["reads"], found["errors"], found["fails"]) == (0, 100, 100)


def test_short_or_garbled_files_fail(tmp_path):
    path = run(tmp_path / "p.txt", end=6e-6)
    with pytest.raises(waves.WaveError, match="before the reads end"):
        path_post.figures(path, 8.0e-6, 40)
    text = run(tmp_path / "g.txt").read_text().split("\n")
    text[7] = text[7][:20]
    (tmp_path / "g.txt").write_text("\n".join(text))
    with pytest.raises(waves.WaveError):
        path_post.figures(tmp_path / "g.txt", 8.0e-6, 40)
    assert path_post.main([str(tmp_path), "--file", "none.txt"]) == 1


@pytest.mark.parametrize("level", [1.0, 1.5])
def test_supply_moved_after_calibration_in_either_direction(tmp_path, level):
    # 80 % of 1.5 V (1.2 V) comes only at the end of the ramp, after RST_N's release at 0.9 us: the
    # release must still count from 0.9 us, not be missed
    found = path_post.figures(run(tmp_path / "p.txt", moved=(5.0e-6, level)), 8.0e-6, 40)
    assert found["t_cal_us"] == pytest.approx(3.6, abs=0.002)
    assert (found["errors"], found["fails"]) == (0, 0)


def test_supply_that_never_comes_up_fails(tmp_path):
    path = run(tmp_path / "p.txt")
    lines = path.read_text().split("\n")
    rows = [lines[0]] + [" ".join([words[0], "0"] + words[2:]) for words in (line.split() for line in lines[1:] if line)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(waves.WaveError, match="never reached"):
        path_post.figures(path, 8.0e-6, 40)
