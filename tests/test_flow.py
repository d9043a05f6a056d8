"""The routed FSM's figures (kamsa.flow) on hand-written reports with known answers (tests/cases/flow)."""

import shutil
from pathlib import Path

import pytest

from kamsa import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def folder(tmp_path, drc="route_drc_clean.rpt", synth="netlist_29.v", final="netlist_29.v", slow=None, fast=None):
    """A flow/run.sh folder made of the cases; slow and fast replace the OpenSTA logs' text."""
    (tmp_path / flow.RESULTS).mkdir(parents=True)
    (tmp_path / flow.REPORTS).mkdir(parents=True)
    shutil.copy(CASES / drc, tmp_path / flow.REPORTS / "5_route_drc.rpt")
    shutil.copy(CASES / synth, tmp_path / flow.RESULTS / "1_2_yosys.v")
    shutil.copy(CASES / final, tmp_path / flow.RESULTS / "6_final.v")
    for name in ("checks.log", "rtl_flops.log"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "sta_slow.log").write_text(slow if slow is not None else (CASES / "sta_slow.log").read_text())
    (tmp_path / "sta_fast.log").write_text(fast if fast is not None else (CASES / "sta_fast.log").read_text())
    return tmp_path


def test_known_figures(tmp_path):
    found = flow.figures(folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(9.5540)      # slow's setup is the worse
    assert found["hold_slack_ns"] == pytest.approx(0.2951)       # fast's hold is the worse
    assert found["violations"] == 0 and found["flops"] == 29


def test_worst_is_picked_in_either_order(tmp_path):
    slow, fast = (CASES / "sta_slow.log").read_text(), (CASES / "sta_fast.log").read_text()
    swapped_slow = slow.replace("max 9.5540", "max 12.5").replace("min 0.6012", "min 0.1500")
    swapped_fast = fast.replace("max 11.2031", "max -0.2500").replace("min 0.2951", "min 0.9")
    found = flow.figures(folder(tmp_path, slow=swapped_slow, fast=swapped_fast))
    assert found["setup_slack_ns"] == pytest.approx(-0.25)       # now fast's setup, negative
    assert found["hold_slack_ns"] == pytest.approx(0.15)         # now slow's hold


VIOLATORS = """kamsa check_types
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_269_/B                                 2.51    2.94   -0.43 (VIOLATED)
_284_/D                                 2.51    2.60   -0.09 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
_194_/Y                                   8      9     -1 (VIOLATED)

"""


def test_violations_add_up(tmp_path):
    slow = (CASES / "sta_slow.log").read_text().replace("kamsa check_types\n", VIOLATORS)
    fast = (CASES / "sta_fast.log").read_text().replace(
        "kamsa check_setup\n", "kamsa check_setup\nWarning: There are 2 unclocked register/latch pins.\n  _1_/CLK\n  _2_/CLK\n")
    found = flow.figures(folder(tmp_path, drc="route_drc_two.rpt", slow=slow, fast=fast))
    assert found["parts"]["routing DRC"] == 2
    assert found["violations"] == 2 + 3 + 2


def test_missing_flip_flops_and_latches_count(tmp_path):
    text = (CASES / "netlist_29.v").read_text()
    short = text.replace(" sg13g2_dfrbpq_1 _3_ ", " sg13g2_dllrq_1 _3_ ").replace(" sg13g2_dfrbpq_1 _4_ ", " sg13g2_inv_1 _4_ ")
    work = folder(tmp_path)
    found = flow.figures(work)
    assert found["violations"] == 0
    (work / flow.RESULTS / "6_final.v").write_text(short)
    found = flow.figures(work)
    assert found["parts"]["flip-flops missing"] == 2 and found["parts"]["latches"] == 1
    assert found["violations"] == 3


def test_antennas_and_placement(tmp_path):
    work = folder(tmp_path)
    text = (CASES / "checks.log").read_text()
    (work / "checks.log").write_text(text.replace("Found 0 net violations", "Found 4 net violations")
                                     .replace("placement legal", "placement failed: DPL-0033"))
    assert flow.figures(work)["violations"] == 5


@pytest.mark.parametrize("change", [
    ("kamsa end\n", ""),                                   # cut short
    ("worst slack max 9.5540\n", ""),                      # no setup slack
    ("worst slack min 0.6012\n", "worst slack min 0.6012\nworst slack min 0.5\n"),   # printed twice
    ("worst slack max 9.5540", "worst slack max INF"),     # not a number
    (" time 1ns", " time 1ps"),                            # another unit
    ("kamsa corner slow", "kamsa corner fast"),            # another corner's log
    ("kamsa check_types\n", ""),                           # a section missing
    ("kamsa check_types\n", "kamsa check_types\nmax slew\nsomething else\n"),    # an unread line
    ("kamsa check_setup\n", "kamsa check_setup\nError: something\n"),               # an unread line
])
def test_garbled_timing_fails(tmp_path, change):
    slow = (CASES / "sta_slow.log").read_text()
    assert change[0] in slow
    with pytest.raises(flow.FlowError):
        flow.figures(folder(tmp_path, slow=slow.replace(change[0], change[1])))


@pytest.mark.parametrize("name", ["checks.log", "rtl_flops.log", "sta_fast.log", "6_final.v", "1_2_yosys.v",
                                  "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    work = folder(tmp_path)
    for path in work.rglob(name):
        path.unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_garbled_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_drc("some text\nbut no violation line\n")
    with pytest.raises(flow.FlowError):
        flow.checks((CASES / "checks.log").read_text().replace("Found 0 net violations.", "Found net violations."))
    with pytest.raises(flow.FlowError):
        flow.rtl_flops("6. Printing statistics.\n\n     2239 cells\n      185   $_AND_\n")
    with pytest.raises(flow.FlowError):
        flow.netlist_cells("module other (a);\nendmodule\n")


def test_main_prints_the_figures(tmp_path, capsys):
    assert flow.main([str(folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 9.5540\n" in out and "hold_slack_ns = 0.2951\n" in out and "violations = 0\n" in out
    assert flow.main([str(tmp_path / "nothing")]) == 1
