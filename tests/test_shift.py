"""The shift bench's wrapper (kamsa.shift) around a fake simulation and a synthetic waveform."""

import pytest

from kamsa import shift, trim, waves
from test_path_post import run


class Fake(trim.Setup):
    """A Setup whose decks are not simulated: its run returns what it is given, and writes nothing."""

    def __init__(self, folder, printed, process="tt", plant=0.0, template="shift.sp"):
        super().__init__(folder, None, None, 1.11, None, process, plant)
        self.printed, self.template, self.lines = printed, template, None

    def deck(self, template, lines=(), **_):
        assert template == self.template
        self.lines = list(lines)
        return template.replace(".sp", "1")

    def run(self, name):
        return self.printed


def test_known_run_after_the_supply_moved(tmp_path, capsys):
    # trimmed at 1.2 V, moved to 1.29 V at 5.75 us; one wrong read at edge 140 (7.01 us, after 6.3 us)
    # and one at edge 100 (5.01 us, before the window, so not counted)
    run(tmp_path / "shift.txt", moved=(5.75e-6, 1.29), wrong=(100, 140), end=8.55e-6)
    assert shift.bench(Fake(tmp_path, {"code": [-3.0]})) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert out["errors"] == "1" and out["fails"] == "1" and out["code"] == "-3"
    assert int(out["reads"]) == 44                                   # edges at 6.31 .. 8.46 us


def test_missing_code_or_file_fails(tmp_path):
    run(tmp_path / "shift.txt", end=8.55e-6)
    with pytest.raises(trim.BenchError):
        shift.bench(Fake(tmp_path, {}))
    (tmp_path / "shift.txt").unlink()
    with pytest.raises(waves.WaveError):
        shift.bench(Fake(tmp_path, {"code": [1.0]}))


def test_planted_ripple_run_adds_the_plant_and_counts_its_reads(tmp_path, capsys):
    # ripple with a plant of +20 units at fast: the deck gets IPLANT (20 x 16.2 nA out of FP); 100 reads
    # counted after done at 4.5 us, of which none wrong
    run(tmp_path / "ripple.txt", end=10.85e-6)
    setup = Fake(tmp_path, {"code": [20.0]}, "ff", 20, "ripple.sp")
    assert shift.bench(setup, "ripple.sp", "ripple.txt", 0.0, 10.8e-6, 40, 100) == 0
    assert setup.lines == ["IPLANT xcol.fp 0 DC 3.24e-07"]
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert (out["plant_lsb"], out["reads"], out["fails"], out["code"]) == ("20", "100", "0", "20")


def test_unplanted_run_adds_no_line(tmp_path):
    run(tmp_path / "shift.txt", end=8.55e-6)
    setup = Fake(tmp_path, {"code": [0.0]})
    shift.bench(setup)
    assert setup.lines == []
