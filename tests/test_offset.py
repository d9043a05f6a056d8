"""The trip-point extractor (kamsa.offset) on synthetic ramps with known answers (tests/cases)."""

from pathlib import Path

import numpy as np
import pytest

from kamsa import offset, waves

CASES = Path(__file__).resolve().parent / "cases"
WINDOW = 21 * 50e-9          # the ramp cases hold 21 reads of 50 ns


def test_positive_trip_on_a_rising_ramp():
    found = offset.from_file(CASES / "trip_pos.txt", 0, WINDOW, vdd=1.2)
    # the true trip is 0.3125 mV; the 0.1 mV ramp brackets it by 0.3 and 0.4 mV
    assert found.trip == pytest.approx(0.35e-3, abs=1e-6)
    assert (found.low, found.high) == pytest.approx((0.3e-3, 0.4e-3), abs=1e-6)
    assert found.offset == pytest.approx(-0.35e-3, abs=1e-6)
    assert found.misses == 0


def test_negative_trip_on_a_falling_ramp():
    found = offset.from_file(CASES / "trip_neg.txt", 0, WINDOW, vdd=1.2)
    # true trip -0.4375 mV: bracket -0.5 .. -0.4 mV; a factor of 2 or a swapped sign lies far outside
    assert found.trip == pytest.approx(-0.45e-3, abs=1e-6)
    assert found.offset == pytest.approx(0.45e-3, abs=1e-6)


def test_inverted_decisions_have_no_trip_point():
    with pytest.raises(offset.TripError, match="inverted"):
        offset.from_file(CASES / "trip_inverted.txt", 0, WINDOW, vdd=1.2)


def test_truncated_file_fails():
    with pytest.raises(waves.WaveError, match="values where the header names"):
        offset.from_file(CASES / "trip_truncated.txt", 0, WINDOW, vdd=1.2)


def test_file_that_ends_before_the_window_fails():
    with pytest.raises(waves.WaveError, match="before the window's end"):
        offset.from_file(CASES / "trip_short.txt", 0, WINDOW, vdd=1.2)


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError, match="not a number"):
        offset.from_file(CASES / "trip_garbled.txt", 0, WINDOW, vdd=1.2)


def test_missing_file_and_missing_column_fail(tmp_path):
    with pytest.raises(waves.WaveError, match="no waveform file"):
        offset.from_file(tmp_path / "none.txt", vdd=1.2)
    text = (CASES / "trip_pos.txt").read_text().replace("v(dout)", "v(qb)", 1)
    (tmp_path / "renamed.txt").write_text(text)
    with pytest.raises(waves.WaveError, match="no column v\\(dout\\)"):
        offset.from_file(tmp_path / "renamed.txt", vdd=1.2)


def test_ramp_that_never_trips_fails():
    values = np.linspace(-1e-3, 1e-3, 11)
    with pytest.raises(offset.TripError, match="outside the ramp"):
        offset.trip(values, values > 5e-3)


def test_trip_ignores_one_noisy_decision_in_either_order():
    values = np.linspace(-1e-3, 1e-3, 21)
    ones = values > 0.25e-3
    ones[3] = True                      # one stray 1 far below the trip
    assert offset.trip(values, ones).trip == pytest.approx(0.25e-3, abs=1e-6)
    assert offset.trip(values[::-1], ones[::-1]).trip == pytest.approx(0.25e-3, abs=1e-6)
    assert offset.trip(values, ones).misses == 1


def test_command_line_prints_the_figure(capsys):
    assert offset.main([str(CASES / "trip_pos.txt"), "--vdd", "1.2", "--stop", str(WINDOW), "--name", "vos"]) == 0
    assert "vos_mv = 0.35" in capsys.readouterr().out
    assert offset.main([str(CASES / "trip_garbled.txt"), "--vdd", "1.2"]) == 1


def band(centre, half=7e-6, step=2e-6, span=60e-6):
    """Decisions of a path with decision memory: 0 below the band, 1 above, alternating inside it."""
    values = np.arange(-span, span + step / 2, step) + centre
    ones = values > centre
    inside = np.abs(values - centre) < half
    ones[inside] = np.arange(inside.sum()) % 2 == 1
    return values, ones


@pytest.mark.parametrize("centre", [-58e-6, 20e-6])
def test_trip_of_an_alternating_band_is_its_centre_in_either_order(centre):
    values, ones = band(centre)
    # the band spans centre +-7 uV; a trip at one of its edges, twice the centre or a swapped sign
    # lies more than one 2 uV step away
    assert offset.trip(values, ones).trip == pytest.approx(centre, abs=2.1e-6)
    assert offset.trip(values[::-1], ones[::-1]).trip == pytest.approx(centre, abs=2.1e-6)


def test_band_edges_in_either_order():
    values, ones = band(20e-6, half=31e-6)
    for order in (slice(None), slice(None, None, -1)):
        found = offset.trip(values[order], ones[order])
        # the band's lowest 1 and highest 0 lie within 31 uV of its centre, not at the ramp's ends
        assert found.first_one == pytest.approx(20e-6 - 28e-6, abs=1e-9)
        assert found.last_zero == pytest.approx(20e-6 + 30e-6, abs=1e-9)
    steady = offset.trip(np.array([-2e-6, 0.0, 2e-6, 4e-6]), np.array([False, False, True, True]))
    assert (steady.first_one, steady.last_zero) == pytest.approx((2e-6, 0.0))


def test_turn_of_a_rising_and_a_falling_ramp():
    up = [-20e-6, -15e-6, -10e-6, -5e-6, 0.0]
    assert offset.turn(up, [False, False, True, False, True]) == (-15e-6, -10e-6)     # the first 1 counts
    down = up[::-1]
    assert offset.turn(down, [True, True, False, True, False], rising=False) == (-5e-6, -10e-6)
    # the same decisions read the other way round are no ramp of that direction
    with pytest.raises(offset.TripError, match="do not rise"):
        offset.turn(down, [False, False, True, True, True])
    with pytest.raises(offset.TripError, match="do not fall"):
        offset.turn(up, [True, True, False, False, False], rising=False)


def test_turn_refuses_a_ramp_that_starts_far_or_never_turns():
    values = [0.0, 1e-6, 2e-6]
    with pytest.raises(offset.TripError, match="starts on its far side"):
        offset.turn(values, [True, True, True])
    with pytest.raises(offset.TripError, match="never turns"):
        offset.turn(values, [False, False, False])
    with pytest.raises(offset.TripError):
        offset.turn(values, [False, True])                                           # unequal lengths
    with pytest.raises(offset.TripError):
        offset.turn([0.0, float("nan"), 2e-6], [False, False, True])                 # garbled value
    with pytest.raises(offset.TripError):
        offset.turn(values, [0, 0, 1])                                               # not decisions
