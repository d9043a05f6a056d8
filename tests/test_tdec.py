"""make tdec (kamsa/tdec.py): what it refuses before any simulation. Its reads are judged by kamsa.reads
(tests/test_reads.py); its record is read by the datasheet (tests/test_datasheet.py)."""

import pytest

from kamsa import tdec


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(tdec.SweepError, match="no extracted netlist"):
        tdec.cells_text("extracted", tmp_path)
    assert tdec.main(["--results", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "tdec.csv").exists()


def test_netlist_without_a_cell_fails(tmp_path):
    folder = tmp_path / "kamsa" / "spec" / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("".join(f".subckt {name} A B\n.ends\n" for name in tdec.CELL_NAMES[:-1]))
    with pytest.raises(tdec.SweepError, match="kamsa_latch"):
        tdec.cells_text("extracted", tmp_path)
    (folder / "cells.spice").write_text("".join(f".subckt {name} A B\n.ends\n" for name in tdec.CELL_NAMES))
    text, source = tdec.cells_text("extracted", tmp_path)
    assert "extracted core" in source and text.count(".subckt") == 5


def test_more_than_two_jobs_refused(tmp_path):
    assert tdec.main(["--jobs", "3", "--out", str(tmp_path)]) == 2
