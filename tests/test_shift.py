"""The shift bench's wrapper (kamsa.shift) around a fake simulation and a synthetic waveform."""

import pytest

from kamsa import shift, trim, waves
from test_path_post import run


class Fake(trim.Setup):
    """A Setup whose decks are not simulated: its run returns what it is given, and writes nothing."""

    def __init__(self, folder, printed):
        super().__init__(folder, None, None, 1.11, None)
        self.printed = printed

    def deck(self, template, **_):
        assert template == "shift.sp"
        return "shift1"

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
