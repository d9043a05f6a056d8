"""The crossings' budgets and figure reading (kamsa/crossings.py): known answers and bad inputs."""

import math

import pytest

from kamsa import crossings as cr
from kamsa import spice


def test_budgets_known_answers_both_sides():
    assert cr.at_most(3.0)(2.9, {})[0] and not cr.at_most(3.0)(3.1, {})[0]
    assert cr.at_least(45.0)(45.0, {})[0] and not cr.at_least(45.0)(44.9, {})[0]
    assert cr.magnitude_at_most(0.25)(-0.2, {})[0] and not cr.magnitude_at_most(0.25)(-0.3, {})[0]
    assert cr.equal_to(0)(0.0, {})[0] and not cr.equal_to(0)(1.0, {})[0]
    # the leak budget scales with the printed LSB: a factor of 2 in either moves the verdict
    assert cr.leak_budget(1.0, {"lsb_na": 15.0})[0]
    assert not cr.leak_budget(2.0, {"lsb_na": 15.0})[0]
    assert not cr.leak_budget(1.0, {"lsb_na": 7.5})[0]


def test_last_values_takes_the_last_and_refuses_missing_or_nan():
    figs = spice.figures("pm_deg = 40\npm_deg = 48.6\nugf_mhz = 5.7\n")
    assert cr.last_values(figs, ["pm_deg", "ugf_mhz"]) == {"pm_deg": 48.6, "ugf_mhz": 5.7}
    with pytest.raises(spice.SimError):
        cr.last_values(figs, ["pm_deg", "t_dc_db"])
    with pytest.raises(spice.SimError):
        cr.last_values({"pm_deg": [math.nan]}, ["pm_deg"])


def test_every_crossing_corner_is_a_kit_section_name():
    for name in cr.CORNERS:
        where = cr.where_of(name)
        assert where["process"] in spice.PROCESSES
        assert where["res"] in ("typ", "wcs", "bcs") and where["cap"] in ("typ", "wcs", "bcs")
        assert -40 <= where["temp"] <= 105 and 1.08 <= where["vdd"] <= 1.32


def test_an_unknown_corner_fails_before_any_run(capsys):
    assert cr.main(["--corners", "nokit_hot"]) == 2
