"""Tests of kamsa.dacstep: known step figures, the worst pick in both orders, bad inputs fail."""

import math

import numpy as np
import pytest

from kamsa import dacstep, spice

UNIT = 15.0  # nA


def dac(bits_p, bits_m=None, unit=UNIT, leak=0.0):
    """Code currents -31..+31 of a sign-magnitude DAC whose bit k holds bits[k] units (TS = 0 -> +)."""
    bits_m = bits_p if bits_m is None else bits_m
    out = []
    for code in dacstep.CODES:
        bits = bits_p if code >= 0 else bits_m
        magnitude = sum(bits[k] for k in range(5) if abs(code) >> k & 1)
        out.append((1 if code >= 0 else -1) * magnitude * unit + leak)
    return np.array(out)


IDEAL = [1, 2, 4, 8, 16]


def figures_of(current):
    return {dacstep.code_name(code): [value] for code, value in zip(dacstep.CODES, current)}


def test_ideal_dac():
    found = dacstep.analyse(dac(IDEAL))
    assert found["lsb"] == pytest.approx(UNIT, rel=1e-12)
    assert found["max_step_err_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert found["dnl_carry_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_known_carry_error():
    # bit 4 holds 16.31 units: full scale 31.31 units, lsb = 15 * 31.31 / 31,
    # the 15 -> 16 step is 1.31 units = 1.31 * 31 / 31.31 LSB
    found = dacstep.analyse(dac([1, 2, 4, 8, 16.31]))
    assert found["lsb"] == pytest.approx(UNIT * 31.31 / 31, rel=1e-12)
    expected = 1.31 * 31 / 31.31 - 1
    assert expected == pytest.approx(0.29703, abs=1e-5)
    assert found["dnl_carry_p_lsb"] == pytest.approx(expected, rel=1e-9)
    assert found["dnl_carry_m_lsb"] == pytest.approx(expected, rel=1e-9)
    assert found["dnl_carry_lsb"] == pytest.approx(expected, rel=1e-9)
    # the carry is the largest step error, and it ends at code +16 or at -15
    assert found["max_step_err_lsb"] == pytest.approx(expected, rel=1e-9)
    assert found["worst_step_to"] in (16, -15)


def test_carry_worst_picked_in_both_orders():
    small, large = [1, 2, 4, 8, 16.05], [1, 2, 4, 8, 15.8]
    first = dacstep.analyse(dac(small, large))   # negative side worse, and of the other sign
    second = dacstep.analyse(dac(large, small))  # positive side worse
    assert first["dnl_carry_lsb"] == pytest.approx(first["dnl_carry_m_lsb"])
    assert first["dnl_carry_lsb"] < -0.15
    assert second["dnl_carry_lsb"] == pytest.approx(second["dnl_carry_p_lsb"])
    assert second["dnl_carry_lsb"] < -0.15
    assert abs(first["dnl_carry_p_lsb"]) < 0.1 and abs(second["dnl_carry_m_lsb"]) < 0.1


def test_largest_step_found_at_either_end():
    current = dac(IDEAL)
    low = current.copy()
    low[0] -= 0.4 * UNIT   # step -31 -> -30 becomes 1.4 LSB (before the lsb's own change)
    high = current.copy()
    high[-1] += 0.4 * UNIT  # step 30 -> 31
    assert dacstep.analyse(low)["worst_step_to"] == -30
    assert dacstep.analyse(high)["worst_step_to"] == 31
    lsb = UNIT * 62.4 / 62
    assert dacstep.analyse(high)["max_step_err_lsb"] == pytest.approx(1.4 * UNIT / lsb - 1, rel=1e-9)


def test_factor_of_two_and_offset():
    # a common leakage current moves no step; a doubled unit doubles the lsb and nothing else
    assert dacstep.analyse(dac(IDEAL, leak=3.0))["max_step_err_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert dacstep.analyse(dac(IDEAL, unit=2 * UNIT))["lsb"] == pytest.approx(2 * UNIT)


def test_swapped_sign_fails():
    with pytest.raises(ValueError, match="swapped sign"):
        dacstep.analyse(-dac(IDEAL))


def test_currents_from_figures_round_trip():
    current = dac([1, 2, 4, 8, 16.2])
    assert np.array_equal(dacstep.currents(figures_of(current)), current)


def test_missing_code_fails():
    figs = figures_of(dac(IDEAL))
    del figs["i_p16_na"]
    with pytest.raises(ValueError, match="code 16"):
        dacstep.currents(figs)


def test_garbled_and_repeated_codes_fail():
    figs = figures_of(dac(IDEAL))
    figs["i_m7_na"] = [float("nan")]
    with pytest.raises(ValueError, match="code -7"):
        dacstep.currents(figs)
    figs = figures_of(dac(IDEAL))
    figs["i_p3_na"] = [45.0, 46.0]
    with pytest.raises(ValueError, match="2 times"):
        dacstep.currents(figs)
    with pytest.raises(ValueError):
        dacstep.currents({})
    with pytest.raises(ValueError):
        dacstep.analyse(dac(IDEAL)[:-1])


def test_truncated_log_fails():
    text = "\n".join(f"{dacstep.code_name(c)} = {v}" for c, v in zip(dacstep.CODES, dac(IDEAL)))
    assert len(dacstep.currents(spice.figures(text))) == 63
    cut = text[: text.index("i_p20_na")]
    with pytest.raises(ValueError, match="code 20"):
        dacstep.currents(spice.figures(cut))


def test_unit_sigma_known_answer():
    rng = np.random.default_rng(7)
    sigma = 0.012
    samples = []
    for _ in range(400):
        units = 1.0 + sigma * rng.standard_normal(31)
        edges = np.cumsum([0, 1, 2, 4, 8, 16])
        bits = [units[edges[k]:edges[k + 1]].sum() for k in range(5)]
        samples.append(dac(bits))
    found = dacstep.unit_sigma(samples)
    assert found == pytest.approx(sigma, rel=0.06)
    # a factor of 2 in the spread is seen
    doubled = [dac(IDEAL) + 2 * (sample - dac(IDEAL)) for sample in samples]
    assert dacstep.unit_sigma(doubled) == pytest.approx(2 * found, rel=0.02)


def grouped_samples(groups, area, instance, count, seed):
    """Code currents of a DAC whose groups of n units carry a relative error of variance
    area / n + instance (the kit's model: delvto and factuo average over m, the width error does not)."""
    rng = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        bits = [sum(n * (1.0 + math.sqrt(area / n + instance) * rng.standard_normal()) for n in units)
                for units in groups]
        samples.append(dac(bits))
    return samples


GROUPED = ((1,), (2,), (4,), (4, 4), (4, 4, 4, 4))


def test_variance_weights_of_independent_units_are_the_pooled_formula():
    area, instance = dacstep.variance_weights(dacstep.UNITWISE)
    expected = [1.0 / 2 ** k - 1.0 / 31.0 for k in range(5)]
    assert area == pytest.approx(expected, rel=1e-12)
    assert instance == pytest.approx(expected, rel=1e-12)
    # one group a bit: bit 4's instance weight is 16^2 (1/16 - 1/31)^2 plus (1 + 4 + 16 + 64) / 31^2
    area, instance = dacstep.variance_weights(((1,), (2,), (4,), (8,), (16,)))
    assert area == pytest.approx(expected, rel=1e-12)
    assert instance[4] == pytest.approx(256 * (1 / 16 - 1 / 31) ** 2 + (1 + 4 + 16 + 64) / 31 ** 2, rel=1e-12)


def test_unit_sigma_of_grouped_units_known_answer():
    # 1.0 % of a unit drawn alone, two thirds of its variance from the area term, one third from the width
    area, instance = 2 / 3 * 0.010 ** 2, 1 / 3 * 0.010 ** 2
    samples = grouped_samples(GROUPED, area, instance, 2000, seed=11)
    assert dacstep.unit_sigma(samples, GROUPED) == pytest.approx(0.010, rel=0.06)
    # the pooled formula for independent units overstates it (the width errors of a group add up)
    assert dacstep.unit_sigma(samples, dacstep.UNITWISE) > 1.2 * 0.010
    # each bit's spread: sqrt(area A_k + instance B_k)
    a_k, b_k = dacstep.variance_weights(GROUPED)
    assert dacstep.bit_sigmas(samples) == pytest.approx(np.sqrt(area * a_k + instance * b_k), rel=0.06)


def test_unit_sigma_of_ungrouped_units_through_groups_is_the_pooled_one():
    rng = np.random.default_rng(3)
    samples = [dac([2 ** k + 0.01 * math.sqrt(2 ** k) * rng.standard_normal() for k in range(5)]) for _ in range(50)]
    assert dacstep.unit_sigma(samples, dacstep.UNITWISE) == pytest.approx(dacstep.unit_sigma(samples), rel=1e-12)


def test_groups_from_netlist():
    text = "\n".join([
        ".subckt kamsa_trimdac VDD VSS VBP",
        "XU0_0_3 U0_0_2 VBP B0 VDD sg13_lv_pmos w=0.35u l=10u",
        "XU1_0_3 U1_0_2 VBP B1 VDD sg13_lv_pmos w=0.35u l=10u m=2",
        "XU2_0_3 b2 VBP U2_0_2 VDD sg13_lv_pmos w=0.35u l=10u m=2",   # either channel end, any case
        "XU2_1_3 U2_1_2 VBP B2 VDD sg13_lv_pmos w=0.35u l=10u m=2",
        "XU2_1_2 U2_1_1 VBP U2_1_2 VDD sg13_lv_pmos w=0.35u l=10u m=2",  # inner device: not counted
        "XU3_0_3 U3_0_2 VBP B3 VDD sg13_lv_pmos w=0.35u l=10u m=8",
        "XU4_0_3 U4_0_2 VBP B4 VDD sg13_lv_pmos w=0.35u l=10u m=16",
        "XSE0 B0 TM0 C0 VSS sg13_lv_nmos w=0.3u l=0.13u",                # a switch on B0: not a group
        "XDU4 DB4 VDD VDD VDD sg13_lv_pmos w=0.35u l=10u m=16",         # a dummy drain: not a group
    ])
    assert dacstep.groups_of(text) == ((1,), (2,), (2, 2), (8,), (16,))
    with pytest.raises(ValueError, match="bit 3"):
        dacstep.groups_of(text.replace("m=8", "m=4"))


def test_groups_of_the_dac_netlist_hold_every_unit():
    groups = dacstep.groups_of(dacstep.NETLIST.read_text())
    assert [sum(units) for units in groups] == [1, 2, 4, 8, 16]


def test_unit_sigma_of_ideal_is_zero_and_bad_input_fails():
    assert dacstep.unit_sigma([dac(IDEAL)]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        dacstep.unit_sigma([])
    with pytest.raises(ValueError):
        dacstep.unit_sigma([-dac(IDEAL)])


def test_seed_lists():
    assert dacstep.seeds("1-3,7") == [1, 2, 3, 7]
    for bad in ("", "0-2", "x"):
        with pytest.raises(ValueError):
            dacstep.seeds(bad)


def test_a_failed_run_fails_the_command(monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        raise spice.SimError("ngspice failed")
    monkeypatch.setattr(spice, "run", broken)
    assert dacstep.main(["--corner", "tt", "--seeds", "1-2", "--out", str(tmp_path)]) == 1


def test_a_log_without_codes_fails_the_command(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "lsb_na = 15.0\n")
    assert dacstep.main(["--corner", "tt", "--seeds", "1", "--out", str(tmp_path)]) == 1


def test_a_bench_figure_that_disagrees_fails(monkeypatch, tmp_path):
    current = dac([1, 2, 4, 8, 16.2])
    text = "\n".join(f"{dacstep.code_name(c)} = {v:.6f}" for c, v in zip(dacstep.CODES, current))
    good = dacstep.analyse(current)
    honest = text + "".join(f"\n{name} = {good[name]:.6f}" for name in
                            ("max_step_err_lsb", "dnl_carry_p_lsb", "dnl_carry_m_lsb"))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: honest)
    assert dacstep.main(["--corner", "tt", "--seeds", "1", "--out", str(tmp_path)]) == 0
    lying = honest.replace(f"dnl_carry_p_lsb = {good['dnl_carry_p_lsb']:.6f}", "dnl_carry_p_lsb = 0.0")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: lying)
    assert dacstep.main(["--corner", "tt", "--seeds", "1", "--out", str(tmp_path)]) == 1
    assert math.isfinite(good["dnl_carry_p_lsb"])
