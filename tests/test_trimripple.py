"""The trim ripple measurement (kamsa/trimripple.py): known answers, worst picks, bad inputs."""

import math

import pytest

from kamsa import trimripple as tr


def figures(code, errors, gain=12.5, lsb=15.0, **extra):
    found = {"gain": [gain], "imis_na": [code * lsb]}
    found.update({f"e{k + 1}_uv": [value] for k, value in enumerate(errors)})
    found.update(extra)
    return found


def test_strobe_errors_known_answer():
    errors = [float(k) for k in range(20)]
    gain, got = tr.strobe_errors(figures(9, errors), 9)
    assert gain == 12.5 and got == errors


def test_code_error_subtracts_the_reference_strobe_by_strobe():
    reference = [10.0] * 20
    errors = [10.0] * 20
    errors[4] = 13.0      # +3 at strobe 5
    errors[11] = 4.0      # -6 at strobe 12: the worst, by magnitude
    assert tr.code_error(errors, reference) == (pytest.approx(6.0), 12)
    # unequal values in the other order: the worst moves with them
    errors[4], errors[11] = 4.0, 13.0
    assert tr.code_error(errors, reference) == (pytest.approx(6.0), 5)


def test_table_divides_by_the_code_and_keeps_code_zero_as_the_preamplifier_own():
    zero = [1.0] * 20
    nine = [1.0] * 20
    nine[0] = 1.0 + 18.0          # 18 uV at code 9: 2 uV an LSB
    results = {("vote", 0): (12.0, zero), ("vote", 9): (12.0, nine)}
    rows = tr.table(results, [0, 9], ["vote"])
    assert rows[0][:2] == ("vote", 0) and rows[0][3] == pytest.approx(1.0)
    mode, code, gain, err, per_lsb, strobe = rows[1]
    assert (mode, code, strobe) == ("vote", 9, 1)
    assert err == pytest.approx(18.0) and per_lsb == pytest.approx(2.0)


@pytest.mark.parametrize("change", ["missing", "repeated", "nan", "gain_zero", "gain_negative"])
def test_bad_figures_fail(change):
    found = figures(9, [0.0] * 20)
    if change == "missing":
        del found["e7_uv"]
    elif change == "repeated":
        found["e3_uv"] = [1.0, 2.0]
    elif change == "nan":
        found["e20_uv"] = [math.nan]
    elif change == "gain_zero":
        found["gain"] = [0.0]
    else:
        found["gain"] = [-12.0]
    with pytest.raises(tr.RippleError):
        tr.strobe_errors(found, 9)


@pytest.mark.parametrize("lsb", [-15.0, 60.0, 3.0])
def test_a_bench_current_off_by_a_sign_or_a_factor_fails(lsb):
    with pytest.raises(tr.RippleError):
        tr.strobe_errors(figures(9, [0.0] * 20, lsb=lsb), 9)


def test_code_zero_must_have_no_bench_current():
    with pytest.raises(tr.RippleError):
        tr.strobe_errors(figures(0, [0.0] * 20) | {"imis_na": [15.0]}, 0)


def test_a_garbled_log_gives_no_figures():
    from kamsa import spice
    found = spice.figures("gain = 12.6\ne1_uv = 0.3\ne2_uv = garbled\n")
    with pytest.raises(tr.RippleError):
        tr.strobe_errors(found, 0)


def test_short_strobe_lists_fail():
    with pytest.raises(tr.RippleError):
        tr.code_error([0.0] * 19, [0.0] * 20)


def test_codes_and_missing_netlist(tmp_path):
    assert tr.codes_list("31, 0,9") == [0, 9, 31]
    for text in ("9,31", "0,32", ""):
        with pytest.raises(ValueError):
            tr.codes_list(text)
    with pytest.raises(tr.RippleError):
        tr.deck_for(tmp_path / "nokit_trimdac.spice", tmp_path)
