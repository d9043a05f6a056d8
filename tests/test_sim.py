"""make sim's checks of its arguments (kamsa.sim): a supply or temperature outside the specification's
range, or a seed that is no sample, is refused at once with one line, before any simulation; the limits
that it prints come from the locked limits file."""

import pytest

from kamsa import sim


@pytest.mark.parametrize("vdd, temp", [(1.08, -40), (1.32, 105), (1.2, 27), (None, None)])
def test_the_specification_range_is_accepted(vdd, temp):
    assert sim.check_range(vdd, temp) is None


@pytest.mark.parametrize("vdd, temp, word", [(1.5, 27, "VDD"), (1.07, 27, "VDD"), (1.2, 200, "T = 200"),
                                             (1.2, -41, "T = -41"), (None, 106, "T = 106")])
def test_outside_the_range_is_refused(vdd, temp, word):
    reason = sim.check_range(vdd, temp)
    assert reason is not None and word in reason and "\n" not in reason


def test_refused_at_once_before_any_simulation(capsys, monkeypatch):
    monkeypatch.setattr(sim.spice, "run", lambda *args, **kwargs: pytest.fail("no simulation may run"))
    assert sim.main(["--temp", "200"]) == 2
    assert sim.main(["--vdd", "0.9"]) == 2
    assert sim.main(["--seed", "0"]) == 2
    lines = [line for line in capsys.readouterr().err.split("\n") if line]
    assert len(lines) == 3 and all(line.startswith("error: ") for line in lines)


def test_limits_come_from_the_locked_rows():
    rows = sim.limits()
    assert rows["t_dec_ns"][3] == 3.0 and rows["t_dec_ns"][1] == "ns"
    assert rows["idd_ua"][3] == 50 and rows["t_cal_us"][3] == 5.0
    assert rows["fails"][3] == 0 and rows["errors"][3] == 0


def test_verdict_in_both_directions():
    assert sim.verdict(2.9, None, 3.0) and not sim.verdict(3.1, None, 3.0)
    assert sim.verdict(50, 45, None) and not sim.verdict(40, 45, None)


def test_offset_refuses_a_supply_or_temperature(capsys, monkeypatch):
    monkeypatch.setattr(sim.subprocess, "run", lambda *args, **kwargs: pytest.fail("no simulation may run"))
    assert sim.main(["--bench", "offset", "--vdd", "1.2"]) == 2
    assert sim.main(["--bench", "offset", "--temp", "300"]) == 2
    assert sim.offset_limit() == 1.2


@pytest.mark.parametrize("lengths", ["0.13 x", "", "0.05", "12"])
def test_tables_refuse_a_garbled_or_out_of_range_length(lengths, monkeypatch):
    from kamsa import tables
    monkeypatch.setattr(tables, "sweep", lambda *args: pytest.fail("no sweep may run"))
    assert tables.main(["--lengths", lengths, "--no-latch"]) == 2
