"""The pieces of the offset bench (with its psrr searches) and the lsb bench that are plain arithmetic
(kamsa.trim)."""

import math

import pytest

from kamsa import trim


def test_code_bits_sign_magnitude():
    assert dict(trim.code_bits(-22)) == {"c_s": 1, "c_h": 0, "c_m4": 1, "c_m3": 0, "c_m2": 1, "c_m1": 1, "c_m0": 0}
    assert dict(trim.code_bits(5, half=True)) == {"c_s": 0, "c_h": 1, "c_m4": 0, "c_m3": 0, "c_m2": 1, "c_m1": 0, "c_m0": 1}
    assert dict(trim.code_bits(0))["c_s"] == 0
    with pytest.raises(ValueError):
        trim.code_bits(32)


def test_the_supply_steps_60_mv_and_stays_in_range():
    assert trim.stepped(1.2) == 1.26 and trim.stepped(1.08) == 1.14     # up where there is room
    assert trim.stepped(1.32) == 1.26 and trim.stepped(1.27) == 1.21    # down where up would leave the range


def test_psrr_known_change_in_both_orders_and_zero():
    value, change, bound = trim.psrr_figure(0.10e-3, 0.16e-3, 0.06)      # 60 uV over 60 mV: 60 dB
    assert value == pytest.approx(60.0, abs=1e-6) and change == pytest.approx(60e-6) and not bound
    value2, change2, _ = trim.psrr_figure(0.16e-3, 0.10e-3, 0.06)        # the other sign, same rejection
    assert value2 == pytest.approx(60.0, abs=1e-6) and change2 == pytest.approx(-60e-6)
    value3, _, bound3 = trim.psrr_figure(0.1e-3, 0.1e-3, 0.06)           # below resolution: the bound
    assert bound3 and value3 == pytest.approx(20 * math.log10(0.06 / trim.RESOLUTION))
    assert trim.RESOLUTION == trim.OFFSET_STEP == 5e-6                    # the searches' own step
    assert trim.psrr_figure(0.0, 6e-6, 0.06)[0] == pytest.approx(80.0)    # a factor of 2 would give 74 or 86
    with pytest.raises(ValueError):
        trim.psrr_figure(0.0, 1e-6, 0.0)


DECK = "KAMSA trip\nX1 a b c\n.option method=gear reltol=1e-4 rshunt=1e12\n.control\nset xtrtol=5\ntran 1n 1u\n.endc\n.end\n"


def tightened(deck):
    return trim.retried(deck, "tight", chgtol="1e-16")


def test_tightened_adds_chgtol_to_the_one_option_line(tmp_path):
    deck = tmp_path / "trip3.sp"
    deck.write_text(DECK)
    tight = tightened(deck)
    assert tight.name == "trip3_tight.sp"
    text = tight.read_text()
    assert ".option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16\n" in text
    assert text.replace(" chgtol=1e-16", "") == DECK                 # nothing else changes
    deck.write_text(DECK.replace("rshunt=1e12", "chgtol=1e-14 rshunt=1e12"))
    assert tightened(deck).read_text().count("chgtol") == 1       # an earlier chgtol is replaced


@pytest.mark.parametrize("text", [DECK.replace(".option method=gear reltol=1e-4 rshunt=1e12\n", ""),
                                  DECK.replace(".control", ".options gmin=1e-12\n.control")])
def test_tightened_refuses_a_deck_without_exactly_one_option_line(tmp_path, text):
    deck = tmp_path / "trip3.sp"
    deck.write_text(text)
    with pytest.raises(trim.BenchError):
        tightened(deck)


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


def test_run_retries_a_stalled_deck_with_1_ns_steps_then_at_trtol_1_then_with_4_ns_steps_then_with_chgtol(tmp_path, capsys):
    (tmp_path / "trip2.sp").write_text(DECK)
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small"), {"x": [1.0]}])
    assert setup.run("trip2") == {"x": [1.0]}
    assert setup.ran == ["trip2", "trip2_fine"]
    fine = (tmp_path / "trip2_fine.sp").read_text()
    assert fine == DECK.replace("tran 1n 1u\n", "tran 1n 1u 0 1n\n")     # its own trtol 5, 1 ns steps, nothing else
    out = capsys.readouterr().out
    assert "trip2_fine" in out and "steps of at most 1n" in out and "=" not in out   # no line that reads as a figure
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small")] * 2 + [{"x": [1.2]}])
    assert setup.run("trip2") == {"x": [1.2]}
    assert setup.ran == ["trip2", "trip2_fine", "trip2_trtol"]
    lowered = (tmp_path / "trip2_trtol.sp").read_text()
    assert lowered == DECK.replace("set xtrtol=5\n", "set xtrtol=1\n")   # nothing else changes
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small")] * 3 + [{"x": [1.5]}])
    assert setup.run("trip2") == {"x": [1.5]}
    assert setup.ran == ["trip2", "trip2_fine", "trip2_trtol", "trip2_step"]
    stepped = (tmp_path / "trip2_step.sp").read_text()
    assert "tran 1n 1u 0 4n\n" in stepped and "chgtol" not in stepped and "set xtrtol=1\n" in stepped
    assert stepped.replace(" 0 4n", "").replace("xtrtol=1", "xtrtol=5") == DECK
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small")] * 4 + [{"x": [2.0]}])
    assert setup.run("trip2") == {"x": [2.0]}
    assert setup.ran == ["trip2", "trip2_fine", "trip2_trtol", "trip2_step", "trip2_tight"]
    tight = (tmp_path / "trip2_tight.sp").read_text()
    assert "chgtol=1e-16" in tight and "tran 1n 1u\n" in tight      # the first deck's steps, tightened
    assert "set xtrtol=1\n" in tight


def test_with_xtrtol_sets_the_one_line_and_refuses_none_or_two():
    assert trim.with_xtrtol(DECK, "1") == DECK.replace("xtrtol=5", "xtrtol=1")
    assert trim.with_xtrtol(DECK.replace("xtrtol=5", "xtrtol = 7"), "3").count("set xtrtol=3\n") == 1
    with pytest.raises(trim.BenchError):
        trim.with_xtrtol(DECK.replace("set xtrtol=5\n", ""), "1")
    with pytest.raises(trim.BenchError):
        trim.with_xtrtol(DECK.replace("set xtrtol=5\n", "set xtrtol=5\nset xtrtol=7\n"), "1")
    assert trim.numerics("1", "4n", None) == "trtol 1 and steps of at most 4n"
    assert trim.numerics("1", None, "1e-16") == "trtol 1 and chgtol 1e-16"


def test_every_fsm_deck_sets_xtrtol_once():
    for name in ["path.sp", "ripple.sp", "shift.sp", "trip.sp"]:
        text = (trim.BENCHES / name).read_text()
        assert len(trim.XTRTOL.findall(text)) == 1, name


def test_run_fails_when_every_retry_stalls_or_the_error_is_another(tmp_path):
    (tmp_path / "trip2.sp").write_text(DECK)
    setup = Fake(tmp_path, [trim.Stalled("Timestep too small")] * 5)
    with pytest.raises(trim.BenchError):
        setup.run("trip2")
    assert setup.ran == ["trip2", "trip2_fine", "trip2_trtol", "trip2_step", "trip2_tight"]
    other = Fake(tmp_path, [trim.BenchError("singular matrix")])
    with pytest.raises(trim.BenchError):
        other.run("trip2")
    assert other.ran == ["trip2"]                                     # no retry for another error


def test_with_max_step_sets_or_replaces_the_largest_step_and_refuses_two_tran_lines():
    assert "tran 1n 1u 0 4n\n" in trim.with_max_step(DECK, "4n")
    assert "tran 1n 8u 0 4n\n" in trim.with_max_step(DECK.replace("tran 1n 1u", "tran 1n 8u 0 5n"), "4n")
    with pytest.raises(trim.BenchError):
        trim.with_max_step(DECK.replace(".endc", "tran 1n 2u\n.endc"), "4n")
    with pytest.raises(trim.BenchError):
        trim.with_max_step(DECK.replace("tran 1n 1u\n", ""), "4n")


def test_with_option_sets_the_value_given():
    assert ".option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15\n" in trim.with_option(DECK, "chgtol", "1e-15")
    assert trim.STALL.search('doAnalyses: TRAN:  Timestep too small; time = 9.1e-07, timestep = 1.25e-21')
    assert not trim.STALL.search("Warning: singular matrix")


class FakeSearcher:
    """A Searcher whose searches are a list of answers (Found or Beyond), one a call of locate."""

    def __init__(self, code, answers):
        self.code, self.answers, self.located, self.held = code, list(answers), [], []
        self.edge, self.supply = 100, None
        self.means, self.margins, self.holds, self.begins = [], {}, [], []

    def calibrate(self):
        return self.code, 0, 4.2

    def locate(self, common, guess, width, step, both=True):
        self.located.append((common, guess))
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer

    def hold_code(self, code):
        self.held.append(code)

    def hold(self, common, value, count):
        self.edge += count
        self.holds.append((common, value, count))

    def set_supply(self, value):
        self.supply = value

    def begin(self, common, value):
        self.edge = 0
        self.begins.append((common, value, self.supply))

    def mean_supply(self, first, last):
        return self.means.pop(0) if self.means else self.supply


def found(trip_uv, band_uv=0.0):
    return trim.Found((trip_uv - band_uv / 2) * 1e-6, (trip_uv + band_uv / 2) * 1e-6, 5e-6)


def printed(lines):
    return {key: value for key, value in (line.split(" = ") for line in lines if not line.startswith("*"))}


def below(trip_uv):
    """A search from below only (psrr's and the raw offset's)."""
    return trim.Found(trip_uv * 1e-6, None, 5e-6)


def answers(trips, bands=(0, 0, 0), after=None):
    """The searches of one offset run in order: both directions at CM 0, 0.175, 0.35 V, the raw offset,
    then psrr's from below at CM 0 and at once again, then at 0.175 and 0.35 V (after: the trip points at
    the three and CM 0's repeat, uV; by default the ones before, moved 60 uV)."""
    founds = [found(trip, band) for trip, band in zip(trips, bands)]
    lows = [f.below * 1e6 for f in founds]
    after = after if after is not None else [low + 60 for low in lows] + [lows[0] + 60]
    return founds + [below(-1000)] + [below(value) for value in (after[0], after[3], after[1], after[2])]


@pytest.mark.parametrize("order", [(100, -250, 40), (-250, 40, 100), (40, 100, -250)])
def test_offset_is_the_worst_of_three_common_modes_and_both_directions_in_any_order(order):
    # trip points of +100, -250 and +40 uV with bands of 10, 30 and 20 uV: from below and from above
    # +95/+105, -265/-235 and +30/+50 uV in the first order. The worse direction at each common mode
    # counts (+105 -> 0.105 mV, -265 -> 0.265 mV, +50 -> 0.05 mV), not the mean (0.1, 0.25, 0.04).
    setup = trim.Setup("/tmp", None, None, 1.2, None)
    searcher = FakeSearcher(3, answers(order, (10, 30, 20)))
    out = printed(trim.offset_lines(searcher, setup))
    worse = [abs(v) + band / 2 for v, band in zip(order, (10, 30, 20))]
    assert out["vos_cal_mv"] == f"{max(worse) / 1000:.5g}" and max(worse) > max(abs(v) for v in order) + 4
    assert [out[f"vos_cm{cm}_mv"] for cm in (0, 175, 350)] == [f"{w / 1000:.5g}" for w in worse]
    assert out["band_uv"] == "30"                             # the widest band, wherever it was
    assert out["vos_raw_mv"] == "1" and searcher.held[0] == 0
    assert "pair_vsd_mv" not in out                          # no margins measured, none printed
    # the raw search begins where the code puts the trip point: code x LSB
    assert searcher.located[3] == (0.15, pytest.approx(3 * trim.LSB))
    # both directions are printed at each common mode
    assert out["trip_cm0_below_uv"] == f"{order[0] - 5:g}" and out["trip_cm0_above_uv"] == f"{order[0] + 5:g}"


def test_the_worse_direction_in_either_order_and_across_zero():
    assert trim.Found(-100e-6, -40e-6, 5e-6).worse == pytest.approx(100e-6)
    assert trim.Found(-40e-6, -100e-6, 5e-6).worse == pytest.approx(100e-6)
    assert trim.Found(30e-6, -50e-6, 5e-6).worse == pytest.approx(50e-6)     # the sides straddle 0
    assert trim.Found(-50e-6, 30e-6, 5e-6).worse == pytest.approx(50e-6)
    assert trim.Found(-70e-6, None, 5e-6).worse == pytest.approx(70e-6)      # one direction only


def test_margins_pair_at_cm0_and_tail_at_cm350():
    setup = trim.Setup("/tmp", None, None, 1.2, None)
    searcher = FakeSearcher(0, answers((1, 1, 1)))
    searcher.margins = {0.0: (0.150, 0.700, 0.175, 0.154), 0.175: (0.3, 0.5, 0.2, 0.2), 0.35: (0.480, 0.278, 0.2, 0.2)}
    out = printed(trim.offset_lines(searcher, setup))
    assert (out["pair_vsd_mv"], out["tail_vsd_mv"], out["fp_cm0_mv"], out["fn_cm0_mv"]) == ("150", "278", "175", "154")


def test_offset_sign_is_minus_the_trip_point():
    assert found(120).offset == pytest.approx(-120e-6) and found(-80).trip == pytest.approx(-80e-6)
    # from below at -100 uV, from above at -40 uV: trip -70 uV, band 60 uV, in either order of the two
    assert trim.Found(-100e-6, -40e-6, 5e-6).trip == pytest.approx(-70e-6)
    assert trim.Found(-40e-6, -100e-6, 5e-6).band == pytest.approx(60e-6)
    assert trim.Found(-100e-6, -40e-6, 5e-6).band == pytest.approx(60e-6)


def test_offset_beyond_the_reach_prints_a_failing_bound():
    setup = trim.Setup("/tmp", None, None, 1.2, None)
    searcher = FakeSearcher(0, [found(10), trim.Beyond("far"), found(-20), trim.Beyond("far too")])
    lines = trim.offset_lines(searcher, setup)
    out = printed(lines)
    assert float(out["vos_cal_mv"]) == pytest.approx(trim.REACH * 1e3) and out["band_uv"] == "inf"
    assert float(out["vos_raw_mv"]) >= trim.REACH * 1e3
    # no trip point at one common mode: no change to take, so no psrr figure (the row then fails), said
    assert "psrr_db" not in out and any("no psrr" in line for line in lines)


@pytest.mark.parametrize("vdd, level", [(1.2, 1.26), (1.08, 1.14), (1.32, 1.26)])
@pytest.mark.parametrize("moves", [(60, 6, 120), (120, 60, 6), (6, 120, 60)])
def test_psrr_is_the_worst_common_mode_after_a_60_mv_step(vdd, level, moves):
    # trip points from below +95, -265, +30 uV at the corner's supply; after the step they move by
    # `moves` uV: 60 dB, 80 dB and 53.98 dB over 60 mV; the worst, 53.98 dB, wherever it lies
    setup = trim.Setup("/tmp", None, None, vdd, None)
    before = [95, -265, 30]
    after = [b + m for b, m in zip(before, moves)]
    searcher = FakeSearcher(1, answers((100, -250, 40), (10, 30, 20), after + [after[0]]))
    searcher.supply = vdd                                     # as the Searcher starts
    out = printed(trim.offset_lines(searcher, setup))
    by_move = {60: "60", 6: "80", 120: "53.98"}
    assert [out[f"psrr_cm{cm}_db"] for cm in (0, 175, 350)] == [by_move[m] for m in moves]
    assert out["psrr_db"] == "53.98"
    # the offset is minus the trip point: a trip point 60 uV higher is an offset 0.06 mV lower
    assert [out[f"dvos_cm{cm}_mv"] for cm in (0, 175, 350)] == [f"{-m / 1000:g}" for m in moves]
    assert out["vdd_step_v"] == f"{level:g}" and searcher.supply == level
    assert out["psrr_settle_uv"] == "0"
    # each search after the step starts at its own trip point before it, from below, moved as much as the
    # last common mode's moved; CM 0 once more from its own result, at once
    assert searcher.located[4:] == [(0.0, pytest.approx(95e-6)), (0.0, pytest.approx(after[0] * 1e-6)),
                                    (0.175, pytest.approx((-265 + moves[0]) * 1e-6)),
                                    (0.35, pytest.approx((30 + moves[1]) * 1e-6))]
    # before the step: CM 0 from 0, the next ones from the last one's trip point (the mean of the two sides)
    assert searcher.located[:3] == [(0.0, 0.0), (0.175, pytest.approx(100e-6)), (0.35, pytest.approx(-250e-6))]
    assert searcher.held == [0, 1]                             # code 0 for the raw offset, then the code again
    # a transient of its own for each search: three at the corner's supply, the raw offset's, then three
    # at the stepped supply, each starting at its search's first value
    assert [(cm, supply) for cm, _, supply in searcher.begins] == [(0.0, vdd), (0.175, vdd), (0.35, vdd), (0.15, vdd),
                                                                  (0.0, level), (0.175, level), (0.35, level)]
    assert searcher.begins[4][1] == pytest.approx(95e-6 - trim.PSRR_WIDTH)
    assert searcher.begins[0][1] == pytest.approx(-trim.OFFSET_WIDTH)


def test_psrr_below_the_resolution_prints_the_bound():
    setup = trim.Setup("/tmp", None, None, 1.2, None)
    searcher = FakeSearcher(1, answers((100, -250, 40), (10, 30, 20), [95, -265 + 60, 30, 95]))
    lines = trim.offset_lines(searcher, setup)
    out = printed(lines)
    assert out["psrr_cm0_db"] == f"{20 * math.log10(0.06 / 5e-6):.4g}" == out["psrr_cm350_db"]
    assert out["psrr_db"] == "60"                               # the one real change is the worst
    assert sum("below the 5 uV resolution" in line for line in lines) == 2


def test_psrr_checks_its_supply_and_its_settling():
    setup = trim.Setup("/tmp", None, None, 1.2, None)
    bad = FakeSearcher(1, answers((100, -250, 40), (10, 30, 20)))
    bad.means = [1.2615]                                        # the stepped supply 1.5 mV off its set value
    lines = trim.offset_lines(bad, setup)
    assert "psrr_db" not in printed(lines) and any("within 1 mV" in line for line in lines)
    assert printed(lines)["vos_cal_mv"] == "0.265"              # the offset's own figures stand
    # the repeated search at CM 0 10 uV (two steps) from the first: settled; 15 uV: not, and no figure
    ok = FakeSearcher(1, answers((100, -250, 40), (10, 30, 20), [155, -205, 90, 165]))
    assert printed(trim.offset_lines(ok, setup))["psrr_settle_uv"] == "10"
    late = FakeSearcher(1, answers((100, -250, 40), (10, 30, 20), [155, -205, 90, 140]))
    lines = trim.offset_lines(late, setup)
    assert "psrr_db" not in printed(lines) and "psrr_cm0_db" not in printed(lines)
    assert printed(lines)["psrr_settle_uv"] == "15" and any("not settled" in line for line in lines)


def test_supply_check_within_one_millivolt_either_side():
    assert trim.supply_check(1.1709, 1.17, "low") == 1.1709
    assert trim.supply_check(1.1691, 1.17, "low") == 1.1691
    for mean in (1.1712, 1.1688, float("nan")):
        with pytest.raises(trim.BenchError):
            trim.supply_check(mean, 1.17, "low")


def test_lsb_is_half_the_distance_of_the_trip_points_at_minus_and_plus_one():
    setup = trim.Setup("/tmp", None, None, 1.2, None)
    # trip points +340, +10 and -320 uV at codes -1, 0, +1: steps 0.33 and 0.33 mV
    searcher = FakeSearcher(0, [found(340), found(10), found(-320)])
    out = printed(trim.lsb_lines(searcher, setup))
    assert (out["lsb_neg_mv"], out["lsb_pos_mv"], out["lsb_mv"]) == ("0.33", "0.33", "0.33")
    assert searcher.held == [-1, 0, 1]


def test_planted_offset_text_and_current():
    assert trim.planted("-31") == -31 and trim.planted("20") == 20
    for text in ("x", "nan", "64"):
        with pytest.raises(trim.BenchError):
            trim.planted(text)
    setup = trim.Setup("/tmp", None, None, 1.08, None, "ss", -31)
    assert setup.plant_amps == pytest.approx(-31 * 13.9e-9)
    assert setup.plant_lines() == ["IPLANT xcol.fp 0 DC -4.309e-07"]
    assert trim.Setup("/tmp", None, None, 1.2, None).plant_lines() == []
    with pytest.raises(trim.BenchError):
        trim.Setup("/tmp", None, None, 1.2, None, "nokit", 1).plant_amps


PAUSED = """Note: Simulation executed from .control section
10: condition met: stop  when v(done) > 0.9
doAnalyses: pause requested

tran simulation interrupted
x = 1
"""


def test_pause_lines_are_taken_out_and_nothing_else():
    assert trim.spice.log_faults(PAUSED)                                  # a pause reads as a fault ...
    assert trim.spice.log_faults(trim.without_pauses(PAUSED)) == []      # ... and is none once taken out
    stalled = PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 9.1e-07\ntran simulation(s) aborted\n"
    assert len(trim.spice.log_faults(trim.without_pauses(stalled))) == 2
    assert trim.spice.log_faults(trim.without_pauses("Error: measure held_dout find(AT) : out of interval\n"))


class Known:
    def __init__(self, edge, value, one):
        self.edge, self.value, self.one = edge, value, one


def test_decisions_read_again_from_the_waveforms_must_match():
    known = [Known(10, -5e-6, False), Known(11, 0.0, True), Known(13, 5e-6, True)]
    # the file's edges from 10 on: 10, 11, 12 (a hold read, not in the search's list), 13
    trim.check_decisions(known, [-5e-6, 0.0, 2e-3, 5e-6], [False, True, False, True])
    with pytest.raises(trim.BenchError, match="edge 11"):
        trim.check_decisions(known, [-5e-6, 0.0, 2e-3, 5e-6], [False, False, False, True])    # a decision differs
    with pytest.raises(trim.BenchError, match="edge 13"):
        trim.check_decisions(known, [-5e-6, 0.0, 2e-3, 9e-6], [False, True, False, True])     # a value differs
    with pytest.raises(trim.BenchError, match="holds 2 of"):
        trim.check_decisions(known, [-5e-6, 0.0], [False, True])                              # the file ends early


class Comparator(trim.Searcher):
    """A Searcher on a model path instead of ngspice: a read decides 1 above a threshold that depends on the
    decision before it (after_zero, after_one), and each decision is known one step later, as in the run."""

    def __init__(self, after_zero, after_one):
        self.after_zero, self.after_one = after_zero, after_one
        self.reads, self.pending, self.edge, self.margins = [], None, 0, {}
        self.last_one = False

    def step(self, common, value, tag=None):
        done, self.pending = self.pending, trim.Read(self.edge + 1, common, value, tag)
        self.reads.append(self.pending)
        self.edge += 1
        if done is not None:
            done.one = done.value > (self.after_one if self.last_one else self.after_zero)
            self.last_one = done.one
        return done

    def headroom(self):
        return (0.2, 0.3, 0.15, 0.15)


@pytest.mark.parametrize("after_zero, after_one", [(-212e-6, -150e-6),    # alternation (slow sample 3)
                                                   (-150e-6, -212e-6),    # hysteresis, the other order
                                                   (40e-6, 40e-6)])       # no memory
def test_bisection_finds_each_sides_trip_point(after_zero, after_one):
    path = Comparator(after_zero, after_one)
    found = path.locate(0.15, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP)
    assert found.below == pytest.approx(after_zero, abs=trim.OFFSET_STEP / 2 + 1e-12)
    assert found.above == pytest.approx(after_one, abs=trim.OFFSET_STEP / 2 + 1e-12)
    assert found.band == pytest.approx(abs(after_zero - after_one), abs=trim.OFFSET_STEP + 1e-12)
    assert len(path.reads) < 60                      # a ramp at 5 uV over the same span takes over 150


def test_context_reads_start_outside_a_band_of_memory(monkeypatch):
    # tt sample 1's memory: -97.5 uV after a 0, -110 uV after a 1. Context reads CONTEXT_OUT steps beyond
    # the bracket decide as wanted from the start: 40 reads for both sides from +-0.32 mV (each side's
    # near end read a second time at the end), 36 from +-80 uV around a guess; context reads at the
    # bracket's end would read 8 more again inside the band
    path = Comparator(-97.5e-6, -110e-6)
    found = path.locate(0.0, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP)
    assert (found.below, found.above) == (pytest.approx(-97.5e-6, abs=2.6e-6), pytest.approx(-110e-6, abs=2.6e-6))
    assert len(path.reads) <= 40
    near = Comparator(-97.5e-6, -110e-6)
    near.locate(0.0, -100e-6, trim.NEXT_WIDTH, trim.OFFSET_STEP)
    assert len(near.reads) <= 36
    monkeypatch.setattr(trim, "CONTEXT_OUT", 0)
    closing = Comparator(-97.5e-6, -110e-6)
    closing.locate(0.0, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP)
    assert len(closing.reads) >= 48


class Unsettled(Comparator):
    """A model path whose input has not wholly settled at the strobe: it decides on the input less a
    share of the step from the read before, with one threshold and no other memory."""

    def __init__(self, threshold, share):
        super().__init__(threshold, threshold)
        self.share, self.last_value = share, None

    def step(self, common, value, tag=None):
        done, self.pending = self.pending, trim.Read(self.edge + 1, common, value, tag)
        self.reads.append(self.pending)
        self.edge += 1
        if done is not None:
            seen = done.value if self.last_value is None else done.value - self.share * (done.value - self.last_value)
            done.one = seen > self.after_zero
            self.last_value = done.value
        return done


@pytest.mark.parametrize("threshold", [128e-6, -128e-6, 3e-6, 301e-6])
def test_each_sides_near_end_read_again_after_a_small_step(threshold):
    # 8 % of each input step unsettled at the strobe: early trials follow context reads placed by a wider
    # bracket, hundreds of uV away, and read wrong by tens of uV (at 128 uV the read at 160 uV after a
    # context read at -340 uV decides 0, as fast sample 3's did). The near end read a second time, at most
    # 2 x 20 uV from its context read, brings both trip points within half a step and 40 uV x 8 % of the
    # threshold
    found = Unsettled(threshold, 0.08).locate(0.0, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP)
    bias = 0.08 * 2 * trim.CONTEXT_OUT * trim.OFFSET_STEP
    assert found.below == pytest.approx(threshold, abs=trim.OFFSET_STEP / 2 + bias + 1e-9)
    assert found.above == pytest.approx(threshold, abs=trim.OFFSET_STEP / 2 + bias + 1e-9)


def test_bisection_moves_out_to_a_far_trip_point_and_gives_up_beyond_reach():
    path = Comparator(2.1e-3, 2.1e-3)                # far above the first bracket of +-0.32 mV
    found = path.locate(0.0, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP)
    assert found.trip == pytest.approx(2.1e-3, abs=trim.OFFSET_STEP)
    path = Comparator(-1.3e-3, -1.3e-3)              # and below it
    assert path.locate(0.0, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP).trip == pytest.approx(-1.3e-3, abs=trim.OFFSET_STEP)
    with pytest.raises(trim.Beyond):
        Comparator(20e-3, 20e-3).locate(0.0, 0.0, trim.OFFSET_WIDTH, trim.OFFSET_STEP)


class Printed:
    """A Session whose figures are given."""

    def __init__(self, values):
        self.values, self.sent = values, []

    def figures(self, *commands):
        self.sent += commands
        return dict(self.values)


@pytest.mark.parametrize("fp, fn", [(0.175, 0.154), (0.154, 0.175)])
def test_searcher_headroom_takes_the_higher_folding_node_in_either_order(fp, fn):
    searcher = trim.Searcher.__new__(trim.Searcher)
    searcher.edge = 120
    searcher.session = Printed({"hr_s": 0.197, "hr_fp": fp, "hr_fn": fn, "hr_vdd": 1.2})
    pair, tail, got_fp, got_fn = searcher.headroom()
    assert pair == pytest.approx(0.022) and tail == pytest.approx(1.003)       # 197 - 175 mV: 22 mV
    assert (got_fp, got_fn) == (fp, fn)
    searcher.session = Printed({"hr_s": 0.197, "hr_fp": fp})                   # a figure missing: no figure
    with pytest.raises(trim.BenchError):
        searcher.headroom()


def test_reach_counts_from_the_guess():
    # the raw search of a planted -31 units at slow starts at -31 x LSB (-8.1 mV) and finds -6 mV; the
    # same trip point 14 mV from its guess lies beyond the reach
    path = Comparator(-6.0e-3, -6.0e-3)
    found = path.locate(0.15, -31 * trim.LSB, trim.RAW_WIDTH, trim.RAW_STEP, both=False)
    assert found.trip == pytest.approx(-6.0e-3, abs=trim.RAW_STEP)
    with pytest.raises(trim.Beyond):
        Comparator(-6.0e-3, -6.0e-3).locate(0.15, 8e-3, trim.RAW_WIDTH, trim.RAW_STEP, both=False)


class StepSession:
    """A Session that runs nothing: it keeps its deck's name."""

    def __init__(self, setup, name):
        self.name = name

    def close(self):
        return 0


def stepping(outcomes, steps):
    """A Searcher class whose bench body's outcomes are a list: an exception, or the lines to print."""

    class Stepper:
        def __init__(self, session, vdd, plant_amps=0.0, max_step=trim.MAX_STEP, calibration=None, searches=None):
            steps.append((session.name, max_step, calibration, searches))

        def finish(self):
            pass

    def body(searcher):
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    return Stepper, body


def test_run_bench_runs_a_stalled_bench_again_with_each_numerics_in_turn(tmp_path, monkeypatch, capsys):
    steps = []
    stepper, body = stepping([trim.Stalled("Timestep too small"), trim.Stalled("Timestep too small"), ["x = 1"]], steps)
    monkeypatch.setattr(trim, "Session", StepSession)
    monkeypatch.setattr(trim, "Searcher", stepper)
    setup = trim.Setup(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.2, tmp_path / "s.spice")
    assert trim.run_bench(setup, body, reltol="1e-3") == 0
    # the first run calibrates at trtol 5 and reltol 1e-3 and searches at the deck's trtol 1 and the reltol
    # given; the first retry keeps those with steps of at most 1 ns, the second runs both at trtol 1
    assert steps == [("trip1", "5n", ("5", "1e-3"), ("1", "1e-3")), ("trip2", "1n", ("5", "1e-3"), ("1", "1e-3")),
                     ("trip3", "5n", ("1", "1e-3"), ("1", "1e-3"))]
    first, second, third = ((tmp_path / f"trip{n}.sp").read_text() for n in (1, 2, 3))
    for text in (first, second, third):
        assert "chgtol" not in text.split(".option", 1)[1].split("\n", 1)[0]
    assert all("set xtrtol=1\n" in text for text in (first, second, third))
    for text in (first, second, third):                     # the reltol given, once, on the one line
        option = text.split(".option", 1)[1].split("\n", 1)[0]
        assert option.count("reltol") == 1 and "reltol=1e-3" in option
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "x = 1" and sum("timestep too small" in line for line in out) == 2
    assert out[0].endswith("the calibration at trtol 5 and the searches at trtol 1, steps of at most 1n")
    assert out[1].endswith("the calibration at trtol 1 and the searches at trtol 1")
    assert all(line.startswith("*") for line in out[:-1])     # the notes read as no figure


def test_run_bench_searches_at_the_decks_own_reltol_when_none_is_given(tmp_path, monkeypatch):
    steps = []
    stepper, body = stepping([["x = 1"]], steps)
    monkeypatch.setattr(trim, "Session", StepSession)
    monkeypatch.setattr(trim, "Searcher", stepper)
    setup = trim.Setup(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.2, tmp_path / "s.spice")
    assert trim.run_bench(setup, body) == 0
    assert steps == [("trip1", "5n", ("5", "1e-3"), ("1", "1e-4"))]     # trip.sp's own .option reltol


def test_run_bench_fails_when_every_numerics_stalls_or_another_error_comes(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "Session", StepSession)
    setup = trim.Setup(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", 1.2, tmp_path / "s.spice")
    steps = []
    stepper, body = stepping([trim.Stalled("Timestep too small")] * (len(trim.RETRIES) + 1), steps)
    monkeypatch.setattr(trim, "Searcher", stepper)
    with pytest.raises(trim.BenchError):
        trim.run_bench(setup, body)
    assert len(steps) == len(trim.RETRIES) + 1              # the first run, then every retry (none repeats it)
    steps.clear()
    stepper, body = stepping([trim.BenchError("singular matrix")], steps)
    monkeypatch.setattr(trim, "Searcher", stepper)
    with pytest.raises(trim.BenchError):
        trim.run_bench(setup, body)
    assert len(steps) == 1                                  # no second run for another error


def test_each_bench_has_its_reltol_and_the_calibration_the_looser_numerics():
    assert set(trim.RELTOL) == set(trim.BENCH_LINES) == {"offset", "lsb"}
    own = trim.XTRTOL.findall((trim.BENCHES / "trip.sp").read_text())
    assert own == ["set xtrtol=1"]                          # the band needs trtol 1 (docs/failures.md)
    assert float(trim.RELTOL["offset"]) == 1e-4
    assert (trim.CAL_XTRTOL, float(trim.CAL_RELTOL)) == ("5", 1e-3)
    assert ".option method=gear rshunt=1e12 reltol=1e-3\n" in trim.with_option(DECK, "reltol", "1e-3")
