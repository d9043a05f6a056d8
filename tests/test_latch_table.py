"""The StrongARM delay table's reading of bench logs and its CSV writer and reader, without ngspice."""

import math
from pathlib import Path

import pytest

from kamsa import latch_table, spice

CASES = Path(__file__).parent / "cases"


def log(**figures):
    """A bench log as ngspice prints it: ngspice's own lines, then the figures."""
    lines = ["Circuit: kamsa_latch block bench", "No. of Data Rows : 4301", "tran1.ts = 2.5e-07"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def test_decision_time_reads_the_bench_log():
    assert latch_table.decision_time((CASES / "latch_bench_ok.log").read_text()) == pytest.approx(1.0618)


def test_decision_time_known_answer():
    assert latch_table.decision_time(log(t_dec_ns="1.25", errors="0", idd_ua="2.1")) == 1.25


@pytest.mark.parametrize("figures, message", [
    ({"errors": "0", "idd_ua": "2.1"}, "no t_dec_ns"),
    ({"t_dec_ns": "0.9", "idd_ua": "2.1"}, "no errors"),
    ({"t_dec_ns": "nan", "errors": "0"}, "not a finite"),
    ({"t_dec_ns": "0.9", "errors": "1"}, "did not toggle"),
    ({"t_dec_ns": "-0.2", "errors": "0"}, "not a delay"),
])
def test_decision_time_refuses_a_bad_log(figures, message):
    with pytest.raises(latch_table.TableError, match=message):
        latch_table.decision_time(log(**figures))


def test_decision_time_refuses_a_repeated_figure():
    with pytest.raises(latch_table.TableError, match="2 times"):
        latch_table.decision_time(log(t_dec_ns="0.9", errors="0") + "t_dec_ns = 0.7\n")


def test_decision_time_refuses_an_empty_log():
    with pytest.raises(latch_table.TableError):
        latch_table.decision_time("")


def test_csv_round_trip(tmp_path):
    rows = [(1.08, 1, 2.75), (1.08, 100, 0.61234), (1.32, 3, 0.5)]
    path = latch_table.write_csv(rows, tmp_path / "sub" / "table.csv")
    assert path.read_text() == "vdd_v,vid_mv,t_dec_ns\n1.08,1,2.7500\n1.08,100,0.6123\n1.32,3,0.5000\n"
    assert latch_table.read_csv(path) == [(1.08, 1.0, 2.75), (1.08, 100.0, 0.6123), (1.32, 3.0, 0.5)]


def test_read_known_case():
    assert latch_table.read_csv(CASES / "latch_table_ok.csv") == [(1.08, 3.0, 1.25), (1.2, 3.0, 0.9)]


@pytest.mark.parametrize("name, message", [("latch_table_garbled.csv", "could not convert"),
                                           ("latch_table_short.csv", "2 cells")])
def test_read_garbled_case_fails(name, message):
    with pytest.raises(latch_table.TableError, match=message):
        latch_table.read_csv(CASES / name)


def test_read_wrong_header_and_empty(tmp_path):
    (tmp_path / "a.csv").write_text("vid_mv,vdd_v,t_dec_ns\n3,1.2,0.9\n")
    with pytest.raises(latch_table.TableError, match="header"):
        latch_table.read_csv(tmp_path / "a.csv")
    (tmp_path / "b.csv").write_text("vdd_v,vid_mv,t_dec_ns\n")
    with pytest.raises(latch_table.TableError, match="no rows"):
        latch_table.read_csv(tmp_path / "b.csv")
    with pytest.raises(FileNotFoundError):
        latch_table.read_csv(tmp_path / "missing.csv")


def test_write_refuses_bad_rows(tmp_path):
    for rows in ([], [(1.2, 3, math.nan)], [(1.2, 3)], [(1.2, 3, -1.0)]):
        with pytest.raises(latch_table.TableError):
            latch_table.write_csv(rows, tmp_path / "t.csv")
    assert not (tmp_path / "t.csv").exists()


def fake_runner(delays, fail_at=None):
    """Stands in for kamsa.spice.run: a log whose t_dec_ns depends on (vdd, vid)."""
    calls = []

    def runner(deck, where, out, seed, params):
        assert Path(deck) == latch_table.BENCH and seed is None
        vid = dict(params)["vid"]
        calls.append((where["vdd"], vid, where["process"]))
        if (where["vdd"], vid) == fail_at:
            raise spice.SimError("ngspice failed (exit 1)")
        return log(t_dec_ns=delays[(where["vdd"], vid)], errors=0)
    return runner, calls


def test_sweep_order_and_values(tmp_path):
    delays = {(1.08, "1m"): 2.5, (1.08, "30m"): 1.5, (1.32, "1m"): 1.0, (1.32, "30m"): 0.5}
    runner, calls = fake_runner(delays)
    rows = latch_table.sweep("slow", tmp_path, vdds=(1.08, 1.32), vids=(1, 30), jobs=1, runner=runner)
    assert rows == [(1.08, 1.0, 2.5), (1.08, 30.0, 1.5), (1.32, 1.0, 1.0), (1.32, 30.0, 0.5)]
    assert {process for _, _, process in calls} == {"ss"}


def test_sweep_fails_loudly_on_a_failed_run(tmp_path):
    runner, _ = fake_runner({(1.2, "3m"): 0.9}, fail_at=(1.2, "3m"))
    with pytest.raises(latch_table.TableError, match="1.2 V, 3 mV failed"):
        latch_table.sweep("tt", tmp_path, vdds=(1.2,), vids=(3,), runner=runner)


def test_cli_writes_nothing_when_a_run_fails(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise spice.SimError("no ngspice here")
    monkeypatch.setattr(spice, "run", broken)
    assert latch_table.main(["--corner", "tt", "--out", str(tmp_path / "t.csv")]) == 1
    assert not (tmp_path / "t.csv").exists()
