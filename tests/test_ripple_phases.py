"""The read margin on each plateau of the ripple (kamsa.ripple_phases) on synthetic waveforms."""

import numpy as np
import pytest

from kamsa import ripple_phases, spice, waves

STEP = 0.05e-9


def write(path, offset_high, offset_low, gain=12.0, t_end=3e-6, columns=True, large=()):
    time = np.arange(0, t_end, STEP)
    ripple_high = np.mod(time - 3e-9, 30.3e-9) < 15.15e-9
    vdd = 1.11 + np.where(ripple_high, 0.03, -0.03)
    phase = np.mod(time - 10e-9, 50e-9)
    strobe = np.where(phase < 25e-9, vdd, 0.0)
    # the input changes sign a strobe at a time, half a period before each rising edge
    index = np.floor((time - 10e-9 + 25e-9) / 50e-9).astype(int)
    vin = np.where(np.mod(index * 7 + index // 3, 2) == 0, 3e-3, -3e-3)
    for n in large:                              # a read of 350 mV of its own sign, saturating the output
        vin = np.where(index == n, np.sign(vin) * 0.35, vin)
    offset = np.where(ripple_high, offset_high, offset_low)
    diff = np.clip(gain * (vin + offset), -1.1, 1.1)
    names = ["time", "v(vdd)", "v(strobe)", "vin", "v(xcol.outp)", "v(xcol.outn)"]
    data = [time, vdd, strobe, vin, 0.6 + diff / 2, 0.6 - diff / 2]
    if not columns:
        names, data = names[:-1], data[:-1]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*data):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_known_margins_on_each_plateau(tmp_path):
    found = ripple_phases.plateau_margins(write(tmp_path / "a.txt", 0.5e-3, -0.3e-3), 0.1e-6, stop=3e-6)
    assert found["high"][0] == pytest.approx(2.5, abs=0.01)
    assert found["low"][0] == pytest.approx(2.7, abs=0.01)
    assert found["high"][2] == pytest.approx(12, rel=0.01)


def test_large_reads_are_left_out_of_the_gain_and_the_margins(tmp_path):
    found = ripple_phases.plateau_margins(write(tmp_path / "g.txt", 0.5e-3, -0.3e-3, large=(10, 11, 20, 31)), 0.1e-6,
                                          stop=3e-6)
    assert found["high"][0] == pytest.approx(2.5, abs=0.01)
    assert found["low"][0] == pytest.approx(2.7, abs=0.01)
    assert found["high"][2] == pytest.approx(12, rel=0.01)
    plain = ripple_phases.plateau_margins(write(tmp_path / "h.txt", 0.5e-3, -0.3e-3), 0.1e-6, stop=3e-6)
    assert found["high"][1] + found["low"][1] == plain["high"][1] + plain["low"][1] - 4


def test_plateaus_in_the_other_order(tmp_path):
    found = ripple_phases.plateau_margins(write(tmp_path / "b.txt", -0.3e-3, 0.9e-3, gain=6.0), 0.1e-6, stop=3e-6)
    assert found["high"][0] == pytest.approx(2.7, abs=0.01)
    assert found["low"][0] == pytest.approx(2.1, abs=0.01)
    assert found["low"][2] == pytest.approx(6, rel=0.01)


def test_a_wrong_read_gives_a_negative_margin(tmp_path):
    found = ripple_phases.plateau_margins(write(tmp_path / "c.txt", 3.5e-3, 0.0), 0.1e-6, stop=3e-6)
    assert found["high"][0] == pytest.approx(-0.5, abs=0.01)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        ripple_phases.plateau_margins(write(tmp_path / "d.txt", 0, 0, columns=False), 0.1e-6, stop=3e-6)
    with pytest.raises(waves.WaveError):
        ripple_phases.plateau_margins(tmp_path / "none.txt", 0.1e-6)
    with pytest.raises(ripple_phases.PhaseError):
        ripple_phases.plateau_margins(write(tmp_path / "e.txt", 0, 0), 5e-6)


def test_the_deck_takes_the_phase():
    text = ripple_phases.deck(0.35)
    assert ".param ripple_phase = 0.35" in text and "aunif" not in text.split(".param ripple_phase")[1].split("\n")[0]
    assert "v(xcol.outp) v(xcol.outn)" in text


def test_a_done_glitch_while_vdd_ramps_is_not_the_end_of_calibration(tmp_path):
    time = np.arange(0, 6e-6, 1e-9)
    vdd = np.minimum(time / 1e-6, 1.0) * 1.29
    rst_n = np.where(time > 0.9e-6, vdd, 0.0)
    done = np.where((time > 0.030e-6) & (time < 0.034e-6), vdd, 0.0) + np.where(time > 4.5e-6, vdd, 0.0)
    path = tmp_path / "r.txt"
    with open(path, "w") as stream:
        stream.write("time v(vdd) v(done) v(rst_n)\n")
        for row in zip(time, vdd, done, rst_n):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    assert ripple_phases.reads_start(path) == pytest.approx(4.5e-6, abs=2e-9)
    path.write_text(path.read_text().replace("v(rst_n)", "v(rst_x)"))
    with pytest.raises(waves.WaveError):
        ripple_phases.reads_start(path)


STALL_LOG = "doAnalyses: TRAN:  Timestep too small; time = 4.2884e-07\ntran simulation(s) aborted\n"
GOOD_LOG = "code = 1\nphase_deg = 18\n"


def stalled_first_run(out):
    def first(template, where, folder, seed, expected=()):
        (folder / "ripple.sp").write_text("title\n.option klu\n.control\nset xtrtol=5\ntran 1n 10.82u 0 5n\n.endc\n.end\n")
        (folder / "run.log").write_text(STALL_LOG)
        raise spice.SimError("timestep too small")
    return first


def test_a_stalled_run_is_run_again_with_the_retries(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple_phases.spice, "run", stalled_first_run(tmp_path))
    seen = []

    def execute(path):
        seen.append(path.name)
        return (0, GOOD_LOG) if path.name == "ripple_trtol.sp" else (1, STALL_LOG)
    assert ripple_phases.run_deck(tmp_path / "ripple.sp", {}, tmp_path, execute) == GOOD_LOG
    assert seen == ["ripple_fine.sp", "ripple_trtol.sp"]
    assert "tran 1n 10.82u 0 1n" in (tmp_path / "ripple_fine.sp").read_text()
    assert "set xtrtol=1" in (tmp_path / "ripple_trtol.sp").read_text()
    assert (tmp_path / "run.log").read_text() == GOOD_LOG
    assert (tmp_path / "run_stalled.log").read_text() == STALL_LOG


def test_a_run_that_stalls_at_every_retry_or_fails_otherwise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ripple_phases.spice, "run", stalled_first_run(tmp_path))
    with pytest.raises(spice.SimError):
        ripple_phases.run_deck(tmp_path / "ripple.sp", {}, tmp_path, lambda path: (1, STALL_LOG))
    with pytest.raises(spice.SimError, match="missing figure: phase_deg"):
        ripple_phases.run_deck(tmp_path / "ripple.sp", {}, tmp_path, lambda path: (0, "code = 1\n"))

    def other(template, where, folder, seed, expected=()):
        (folder / "run.log").write_text("Error: unknown subckt\n")
        raise spice.SimError("unknown subckt")
    monkeypatch.setattr(ripple_phases.spice, "run", other)
    with pytest.raises(spice.SimError, match="unknown subckt"):
        ripple_phases.run_deck(tmp_path / "ripple.sp", {}, tmp_path, lambda path: (0, GOOD_LOG))
