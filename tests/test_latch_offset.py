"""The latch offset measurement (kamsa/latch_offset.py): trip point known answers and bad inputs."""

import math

import pytest

from kamsa import latch_offset as lo


def found_from(vds, decisions):
    found = {}
    for k, (vd, dec) in enumerate(zip(vds, decisions), start=1):
        found[f"vd{k}_mv"] = [vd]
        found[f"dec{k}"] = [float(dec)]
    return found


def test_trip_point_is_the_middle_of_the_change():
    vds = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert lo.trip_point(lo.strobes(found_from(vds, [0, 0, 0, 1, 1]), 5)) == pytest.approx(0.5)
    assert lo.trip_point(lo.strobes(found_from(vds, [0, 1, 1, 1, 1]), 5)) == pytest.approx(-1.5)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 1, 0, 0, 0], [0, 1, 1, 1, 0]])
def test_a_change_at_an_end_or_none_fails(decisions):
    with pytest.raises(lo.OffsetError):
        lo.trip_point(lo.strobes(found_from([-2.0, -1.0, 0.0, 1.0, 2.0], decisions), 5))


def test_an_alternating_band_gives_its_middle_and_width():
    vds = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    # 0 0 1 0 1 1 1: the band runs from -2 (the 0 before the first 1) to +1 (the 1 after the last 0)
    vos, band = lo.trip_band(lo.strobes(found_from(vds, [0, 0, 1, 0, 1, 1, 1]), 7))
    assert vos == pytest.approx(-0.5) and band == pytest.approx(3.0)
    # the mirror image moves the middle the other way
    vos, band = lo.trip_band(lo.strobes(found_from(vds, [0, 0, 0, 1, 0, 1, 1]), 7))
    assert vos == pytest.approx(0.5) and band == pytest.approx(3.0)


def test_a_band_wider_than_four_steps_fails():
    vds = [float(k) for k in range(-4, 5)]
    with pytest.raises(lo.OffsetError):
        lo.trip_band(lo.strobes(found_from(vds, [0, 1, 0, 0, 0, 0, 1, 1, 1]), 9))


def test_a_falling_ramp_fails():
    with pytest.raises(lo.OffsetError):
        lo.trip_point(lo.strobes(found_from([2.0, 1.0, 0.0, -1.0, -2.0], [0, 0, 1, 1, 1]), 5))


def test_missing_repeated_and_garbled_figures_fail():
    good = found_from([-1.0, 0.0, 1.0], [0, 1, 1])
    for change in ("missing", "repeated", "nan", "half"):
        found = {key: list(value) for key, value in good.items()}
        if change == "missing":
            del found["dec2"]
        elif change == "repeated":
            found["vd3_mv"] = [1.0, 1.0]
        elif change == "nan":
            found["vd1_mv"] = [math.nan]
        else:
            found["dec2"] = [0.5]
        with pytest.raises(lo.OffsetError):
            lo.strobes(found, 3)


def test_spread_known_answer():
    mean, sigma = lo.spread([1.0, -1.0, 3.0, -3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))
    with pytest.raises(lo.OffsetError):
        lo.spread([1.0])
