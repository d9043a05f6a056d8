"""The record of a path run (tests/cases/make_path_record.py) on a synthetic run with known answers."""

import importlib.util
from pathlib import Path

import pytest

from kamsa import waves
from test_path_post import run

SPEC = importlib.util.spec_from_file_location("make_path_record",
                                              Path(__file__).resolve().parent / "cases" / "make_path_record.py")
make_path_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_path_record)

LOG = "idd_ua = 19.2\ncode = -5.0000000000e+00\nsat_flag = 0.0000000000e+00\nts_end              =  1.200000e+00\n"


def folder(tmp_path, log=LOG, **kwargs):
    tmp_path.mkdir(parents=True, exist_ok=True)
    kwargs.setdefault("end", 9.85e-6)                     # the path bench's run: reads judged up to 9.8 us
    run(tmp_path / "path.txt", **kwargs)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_known_record(tmp_path):
    found = make_path_record.record(folder(tmp_path))
    assert found["release_ns"] == pytest.approx(900.0, abs=0.5)
    assert found["done_strobe"] == 72                     # falling edges 935 .. 4485 ns; done at 4.5 us
    assert found["t_cal_us"] == pytest.approx(3.6, abs=0.002)
    assert (found["code"], found["sat"], found["trim_s"]) == (-5, 0, 1)
    assert found["t_dec_ns"] == pytest.approx(1.5, abs=0.05) and found["t_dec_min_ns"] == pytest.approx(1.5, abs=0.05)
    assert len(found["reads"]) == 106                     # edges 4.51 .. 9.76 us
    edge, expected, level, delay = found["reads"][0]      # edge 90 at 4.51 us: +3 mV, DOUT 0 -> 1
    assert edge == pytest.approx(4.51e-6, abs=0.5e-9) and expected and level and delay == pytest.approx(1.5e-9, abs=0.05e-9)
    assert [r[1] for r in found["reads"][:4]] == [True, False, True, False]


def test_slow_read_sets_the_worst_in_either_place(tmp_path):
    assert make_path_record.record(folder(tmp_path / "a", slow=(92,)))["t_dec_ns"] == pytest.approx(3.5, abs=0.05)
    assert make_path_record.record(folder(tmp_path / "b", slow=(150,)))["t_dec_ns"] == pytest.approx(3.5, abs=0.05)


def test_negative_sign_and_text(tmp_path):
    found = make_path_record.record(folder(tmp_path, log=LOG.replace("1.200000e+00", "1.0e-03")))
    assert found["trim_s"] == 0
    text = make_path_record.text(found, "a synthetic run")
    assert "done_strobe = 72\n" in text and text.count("\nread ") == 106 and "# run: a synthetic run" in text


@pytest.mark.parametrize("log", ["", LOG.replace("code", "cde"), LOG + "code = 3\n"])
def test_log_without_its_code_fails(tmp_path, log):
    with pytest.raises(ValueError):
        make_path_record.record(folder(tmp_path, log=log))


def test_run_without_done_or_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        make_path_record.record(folder(tmp_path / "a", done_at=10e-6))
    with pytest.raises(waves.WaveError):
        make_path_record.record(tmp_path / "nothing")
