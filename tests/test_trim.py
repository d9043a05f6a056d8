"""The pieces of the offset and psrr benches that are plain arithmetic (kamsa.trim)."""

import math

import pytest

from kamsa import trim


def test_code_bits_sign_magnitude():
    assert dict(trim.code_bits(-22)) == {"c_s": 1, "c_h": 0, "c_m4": 1, "c_m3": 0, "c_m2": 1, "c_m1": 1, "c_m0": 0}
    assert dict(trim.code_bits(5, half=True)) == {"c_s": 0, "c_h": 1, "c_m4": 0, "c_m3": 0, "c_m2": 1, "c_m1": 0, "c_m0": 1}
    assert dict(trim.code_bits(0))["c_s"] == 0
    with pytest.raises(ValueError):
        trim.code_bits(32)


def test_supplies_stay_in_range_60_mv_apart():
    assert trim.supplies(1.2) == (1.17, 1.23)
    assert trim.supplies(1.08) == (1.08, 1.14)
    assert trim.supplies(1.32) == (1.26, 1.32)


def test_psrr_known_change_in_both_orders_and_zero():
    value, change, bound = trim.psrr_figure(0.10e-3, 0.16e-3, 0.06)      # 60 uV over 60 mV: 60 dB
    assert value == pytest.approx(60.0, abs=1e-6) and change == pytest.approx(60e-6) and not bound
    value2, change2, _ = trim.psrr_figure(0.16e-3, 0.10e-3, 0.06)        # the other sign, same rejection
    assert value2 == pytest.approx(60.0, abs=1e-6) and change2 == pytest.approx(-60e-6)
    value3, _, bound3 = trim.psrr_figure(0.1e-3, 0.1e-3, 0.06)           # below resolution: the bound
    assert bound3 and value3 == pytest.approx(20 * math.log10(0.06 / 2e-6))
    assert trim.psrr_figure(0.0, 6e-6, 0.06)[0] == pytest.approx(80.0)    # a factor of 2 would give 74 or 86
    with pytest.raises(ValueError):
        trim.psrr_figure(0.0, 1e-6, 0.0)


def test_staircase_reads_each_value_in_its_window():
    stim, windows, stop = trim.staircase([(0.0, [-1e-4, 0.0, 1e-4]), (0.35, [2e-4])])
    assert len(windows) == 2
    (a0, a1), (b0, b1) = windows
    # each segment: LEAD strobes at its first value, then its values, one a strobe
    assert a1 - a0 == pytest.approx(3 * trim.PERIOD) and b1 - b0 == pytest.approx(1 * trim.PERIOD)
    assert b0 == pytest.approx(a1 + trim.LEAD * trim.PERIOD)
    assert stop > b1
    assert stim.count("PWL(") == 2 and "VBLS bl_s 0" in stim and "VBLRS blr_s 0" in stim
    # at 0 V common mode a negative difference lifts BLREF, never pulls BL below 0 V
    assert " -" not in stim.replace("PWL(", "")


def test_ramp_is_centred_and_inclusive():
    values = trim.ramp(0.5e-3, 1.3e-3, 0.05e-3)
    assert len(values) == 53
    assert values[0] == pytest.approx(-0.8e-3) and values[-1] == pytest.approx(1.8e-3)


DECK = "KAMSA trip\nX1 a b c\n.option method=gear reltol=1e-4 rshunt=1e12\n.control\ntran 1n 1u\n.endc\n.end\n"


def test_tightened_adds_chgtol_to_the_one_option_line(tmp_path):
    deck = tmp_path / "trip3.sp"
    deck.write_text(DECK)
    tight = trim.tightened(deck)
    assert tight.name == "trip3_tight.sp"
    text = tight.read_text()
    assert ".option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16\n" in text
    assert text.replace(" chgtol=1e-16", "") == DECK                 # nothing else changes
    deck.write_text(DECK.replace("rshunt=1e12", "chgtol=1e-14 rshunt=1e12"))
    assert trim.tightened(deck).read_text().count("chgtol") == 1       # an earlier chgtol is replaced


@pytest.mark.parametrize("text", [DECK.replace(".option method=gear reltol=1e-4 rshunt=1e12\n", ""),
                                  DECK.replace(".control", ".options gmin=1e-12\n.control")])
def test_tightened_refuses_a_deck_without_exactly_one_option_line(tmp_path, text):
    deck = tmp_path / "trip3.sp"
    deck.write_text(text)
    with pytest.raises(trim.BenchError):
        trim.tightened(deck)


class Fake(trim.Setup):
    """A Setup whose ngspice is a list of outcomes, one a call: a figures dict or an exception."""

    def __init__(self, folder, outcomes):
        super().__init__(folder, None, None, 1.2, None)
        self.outcomes, self.ran = list(outcomes), []

    def _ngspice(self, name):
        self.ran.append(name)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome


def test_run_retries_a_stalled_deck_once_with_chgtol(tmp_path, capsys):
    (tmp_path / "trip2.sp").write_text(DECK)
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small"), {"x": [1.0]}])
    assert setup.run("trip2") == {"x": [1.0]}
    assert setup.ran == ["trip2", "trip2_tight"]
    assert "chgtol=1e-16" in (tmp_path / "trip2_tight.sp").read_text()
    out = capsys.readouterr().out
    assert "trip2_tight" in out and "=" not in out                   # no line that reads as a figure


def test_run_fails_when_the_retry_stalls_too_or_the_error_is_another(tmp_path):
    (tmp_path / "trip2.sp").write_text(DECK)
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small"), trim.Stalled("Timestep too small")])
    with pytest.raises(trim.BenchError):
        setup.run("trip2")
    other = Fake(tmp_path, [trim.BenchError("singular matrix")])
    with pytest.raises(trim.BenchError):
        other.run("trip2")
    assert other.ran == ["trip2"]                                     # no retry for another error


def test_with_chgtol_sets_the_value_given():
    assert ".option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15\n" in trim.with_chgtol(DECK, "1e-15")
    assert trim.STALL.search('doAnalyses: TRAN:  Timestep too small; time = 9.1e-07, timestep = 1.25e-21')
    assert not trim.STALL.search("Warning: singular matrix")


# The fine ramp of psrr's slow sample 3 at 1.14 V (a sign-off run of this work): -300 to -150 uV in 2 uV
# steps, alternating from -212 uV to the ramp's end.
SLOW3 = "0" * 44 + "10" * 16


def test_steady_ends_known_sequences_in_both_orders():
    values = [-300e-6 + 2e-6 * k for k in range(len(SLOW3))]
    ones = [c == "1" for c in SLOW3]
    assert trim.steady_ends(values, ones) == (True, False)
    assert trim.steady_ends(values[::-1], ones[::-1]) == (True, False)       # time order does not matter
    flipped = [not one for one in ones[::-1]]                                # unsteady at the low end
    assert trim.steady_ends(values, flipped) == (False, True)
    clean = [value > -200e-6 for value in values]
    assert trim.steady_ends(values, clean) == (True, True)
    with pytest.raises(trim.BenchError):
        trim.steady_ends(values[:9], clean[:9])                              # fewer than 2 x 5
    with pytest.raises(trim.BenchError):
        trim.steady_ends(values, clean[:-1])                                 # unequal lengths


def fine_ramps(monkeypatch, decide):
    """refined() after a clean coarse step from -250 to -200 uV, its fine ramps decided by decide(values).

    Returns the list of (first, last) values in uV of each fine ramp run."""
    coarse = trim.offset.Trip(-225e-6, -250e-6, -200e-6, 0, 53, -200e-6, -250e-6)
    monkeypatch.setattr(trim, "trip_with_fallback", lambda *args: coarse)
    spans = []

    def decided(setup, code, segments, vsup, chgtol=None):
        values = segments[0][1]
        spans.append((round(values[0] * 1e6), round(values[-1] * 1e6)))
        return [(values, decide(values))]

    monkeypatch.setattr(trim, "decided", decided)
    return spans


def test_refined_widens_only_the_unsteady_side(monkeypatch):
    # a path that trips at -181 uV and alternates from -212 to -150 uV
    spans = fine_ramps(monkeypatch, lambda values: [(v > -150e-6) or (v > -212e-6 and k % 2 == 0)
                                                    for k, v in enumerate(values)])
    found = trim.refined(None, 0, 1.14)
    assert spans == [(-300, -150), (-300, -50)]                             # the high side widened by 100 uV
    assert found.trip == pytest.approx(-181e-6, abs=4e-6)                   # the band's centre


def test_refined_gives_up_after_its_widenings(monkeypatch):
    spans = fine_ramps(monkeypatch, lambda values: [k % 2 == 0 for k in range(len(values))])   # never steady
    with pytest.raises(trim.BenchError):
        trim.refined(None, 0, 1.14)
    assert len(spans) == trim.WIDEN + 1
