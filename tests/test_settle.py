"""The start-up measurement (kamsa.settle) on synthetic waveforms with known settling times."""

import math

import numpy as np
import pytest

from kamsa import settle, waves

T_END, STEP = 5e-6, 2e-9
STOP = T_END - STEP          # the last row that write() gives


def write(path, tau_bias=0.1e-6, tau_diff=0.1e-6, tau_vbp=0.1e-6, drift=0.0):
    time = np.arange(0, T_END, STEP)
    vdd = np.minimum(time / 1e-6, 1.0) * 1.2
    strobe = np.where(np.mod(time - 10e-9, 50e-9) < 25e-9, vdd, 0.0)
    rise = np.clip(time - 0.5e-6, 0, None)
    vbn = 0.3 * (1 - np.exp(-rise / tau_bias))
    vbp = 0.7 * (1 - np.exp(-rise / tau_vbp)) + drift * time / T_END
    vbnc = 0.4 * (1 - np.exp(-rise / 0.05e-6))
    diff = 36e-3 * (1 - np.exp(-rise / tau_diff))          # gain 12 at 3 mV
    common = 1.05 * (1 - np.exp(-rise / 0.05e-6))
    with open(path, "w") as stream:
        stream.write(" time v(vdd) v(strobe) vbn vbp vbnc outp outn\n")
        for row in zip(time, vdd, strobe, vbn, vbp, vbnc, common + diff / 2, common - diff / 2):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_bias_node_sets_the_time(tmp_path):
    found = settle.figures(write(tmp_path / "a.txt", tau_bias=0.2e-6), 3e-3, 0.5e-6, STOP)
    # 0.3 V exp(-x / 0.2 us) <= 2 mV at x = 0.2 us ln 150 = 1.002 us after 0.5 us; VDD 90 % at 0.9 us;
    # sampled at the STROBE edges, 50 ns apart
    assert found["t_settle_us"] == pytest.approx(0.5 + 0.2 * math.log(150) - 0.9, abs=0.05)  # strobe-sampled
    assert found["gain"] == pytest.approx(12, rel=0.01)


def test_slowest_quantity_wins_in_either_order(tmp_path):
    slow_diff = settle.figures(write(tmp_path / "b.txt", tau_bias=0.1e-6, tau_diff=0.4e-6), 3e-3, 0.5e-6, STOP)
    # 36 mV exp(-x / 0.4 us) <= 1.2 mV at x = 0.4 us ln 30; sampled at STROBE edges, 50 ns apart
    expect = 0.5 + 0.4 * math.log(30) - 0.9
    assert slow_diff["t_settle_us"] == pytest.approx(expect, abs=0.06)
    assert slow_diff["t_outdiff_us"] == slow_diff["t_settle_us"]
    slow_bias = settle.figures(write(tmp_path / "c.txt", tau_bias=0.4e-6, tau_diff=0.1e-6), 3e-3, 0.5e-6, STOP)
    assert slow_bias["t_settle_us"] == pytest.approx(0.5 + 0.4 * math.log(150) - 0.9, abs=0.05)
    assert slow_bias["t_vbn_us"] == slow_bias["t_settle_us"]


def test_a_node_that_never_settles_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.figures(write(tmp_path / "d.txt", drift=0.05), 3e-3, 0.5e-6, STOP)


def test_garbled_and_missing_inputs_fail(tmp_path):
    path = write(tmp_path / "e.txt")
    text = path.read_text().split("\n")
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(waves.WaveError):
        settle.figures(path, 3e-3, 0.5e-6, STOP)
    with pytest.raises(waves.WaveError):
        settle.figures(tmp_path / "none.txt", 3e-3, 0.5e-6, STOP)
    assert settle.main([str(tmp_path), "--file", "none.txt", "--stop", "5e-6"]) == 1


def test_a_record_cut_short_on_a_row_boundary_fails(tmp_path):
    # a node drifting 2.4 mV/us: the whole record shows it settling late; the same record cut at 2.5 us
    # (on a row boundary) would seem to settle early, and must be refused for not reaching the stop time
    path = write(tmp_path / "f.txt", drift=2.4e-3 * T_END / 1e-6)
    whole = settle.figures(path, 3e-3, 0.5e-6, STOP)
    assert whole["t_vbp_us"] == whole["t_settle_us"]
    assert whole["t_settle_us"] == pytest.approx(3.0, abs=0.15)
    rows = path.read_text().split("\n")
    cut = tmp_path / "g.txt"
    cut.write_text("\n".join(rows[: 1 + int(2.5e-6 / STEP)]) + "\n")
    with pytest.raises(waves.WaveError, match="stop time"):
        settle.figures(cut, 3e-3, 0.5e-6, STOP)
    # and the stop time itself must be given
    with pytest.raises(waves.WaveError):
        settle.figures(path, 3e-3, 0.5e-6, 0)
