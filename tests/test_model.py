"""The model's arithmetic, its readers of the block benches, and fold.sp's own measurement lines (kamsa.model)."""

import math
import re
import subprocess

import numpy as np
import pytest

from kamsa import dacstep, model, spice

KIT_TEXT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def params(**change):
    """A model of known figures: A = 10, A_s = 8 at the strobe, Z_t = 100 kOhm (gm = 100 uS), I_side = 1 uA
    (I_tail 2 uA), a DAC of exactly 10 nA a unit, half units of 5 nA, no systematic offset, no intercept at
    the strobe; the sizes and the kit's coefficients real."""
    codes = np.arange(-31, 32) * 10e-9
    values = dict(corner="tt", process="tt", vdd=1.2, temp=27.0, gain=10.0, f3db_mhz=20.0, gain_strobe=8.0, y0_strobe_v=0.0,
                  gain_dc=10.0, zt_ohm=1e5,
                  vd0_v=0.0, i_side=1e-6, gm_pair=1e-4, i_sink=3e-6, gm_sink=4e-5, i_load=1e-6, g_load=3e-6, i_unit=10e-9,
                  gm_unit=0.115e-6, k_bias=1.0, code_a=codes, half0_a=5e-9, half1_a=5e-9, vbp_dac=0.7,
                  coeff=model.kit_mismatch(KIT_TEXT), sizes=model.Sizes.read())
    values.update(change)
    p = model.Params(**values)
    p.sigma_latch_v = model.latch_pair_sigma(p.coeff, p.sizes)
    return p


def test_offset_known_answers():
    p = params()
    assert p.gm == pytest.approx(1e-4) and p.lsb_v == pytest.approx(1e-4)           # 10 nA / 100 uS
    # code +10: (I_tail / gm) artanh(100 nA / 2 uA) = 20 mV x artanh(0.05) = 1.000834 mV; code -10 the negative
    assert float(model.code_offset(p, 10)) == pytest.approx(1.000834e-3, rel=1e-6)
    assert float(model.code_offset(p, -10)) == pytest.approx(-1.000834e-3, rel=1e-6)
    # the half unit against TS: -0.5 LSB with TS = 0, +0.5 LSB with TS = 1 (at code 0)
    assert float(model.offset(p, False, 0, True)) == pytest.approx(-0.05e-3, rel=1e-4)
    assert float(model.offset(p, True, 0, True)) == pytest.approx(0.05e-3, rel=1e-4)
    # the latch's trip point enters with a minus sign, divided by the gain at the strobe (8), not the DC gain
    assert float(model.code_offset(params(vos_latch_v=2e-3), 0)) == pytest.approx(-0.25e-3)
    assert float(model.code_offset(params(vos_latch_v=2e-3), 10)) == pytest.approx(1.000834e-3 - 0.25e-3, rel=1e-6)
    # an intercept at the strobe with no DC offset is all d_eq: +0.8 mV at the outputs reads 1 earlier, +0.1 mV
    assert float(model.code_offset(params(y0_strobe_v=0.8e-3), 0)) == pytest.approx(0.1e-3)
    # the column's own DC output offset divides by the DC gain (0.1 mV), and (1a) takes A_s times that out of
    # y_0: d_eq = 0.5 mV - 8 x 0.1 mV = -0.3 mV; vos = 0.1 mV + (-0.3 mV - 2 mV) / 8 = (y_0 - vos_latch) / A_s
    q = params(vd0_v=1e-3, vos_latch_v=2e-3, y0_strobe_v=0.5e-3)
    assert q.vos_sys_v == pytest.approx(0.1e-3) and q.d_eq_v == pytest.approx(-0.3e-3)
    assert float(model.code_offset(q, 0)) == pytest.approx(0.1e-3 + (-0.3e-3 - 2e-3) / 8)
    assert float(model.code_offset(q, 0)) == pytest.approx((0.5e-3 - 2e-3) / 8)
    # k_bias scales the DAC's bench currents over to the column's bias
    assert float(model.code_offset(params(k_bias=1.1), 10)) == pytest.approx(2e-2 * math.atanh(0.055))


def test_each_bit_has_its_own_weight():
    codes = np.arange(-31, 32) * 10e-9
    codes[31 + 16:] -= 10e-9          # bit 4 one unit short on the positive side: codes 16 .. 31
    p = params(code_a=codes)
    assert p.w_pos[4] == pytest.approx(150e-9) and p.w_neg[4] == pytest.approx(-160e-9)
    assert float(model.code_offset(p, 16)) == pytest.approx(2e-2 * math.atanh(150e-9 / 2e-6))
    assert float(model.code_offset(p, -16)) == pytest.approx(-2e-2 * math.atanh(160e-9 / 2e-6))


def test_sigmas_from_the_kit_and_the_sizes():
    p = params()
    sizes = p.sizes
    # the netlists' sizes: the pair 2 x 39 um x 1.3 um a side, a sink 6.6 um x 6 um, a unit three 0.35/10 devices
    assert model.area_um2(sizes.pair)[0] == pytest.approx(101.4) and model.area_um2(sizes.sink)[0] == pytest.approx(39.6)
    assert (sizes.unit.w, sizes.unit.l) == pytest.approx((0.35e-6, 10e-6)) and (sizes.unit_series, sizes.half_series) == (3, 6)
    assert sizes.groups == dacstep.groups_of((spice.ROOT / "circuits" / "kamsa_trimdac.spice").read_text())
    sig = p.sigmas()
    assert sig["pair_vt"] == pytest.approx(2.2e-3 * math.sqrt(2 / 101.4))
    assert sig["sink_vt"] == pytest.approx(3.9e-3 * math.sqrt(2 / 39.6) * 0.4)        # gm_sink / gm = 40 / 100
    # the latch's sigma at its inputs, divided by the gain at the strobe (8)
    assert sig["latch"] == pytest.approx(p.sigma_latch_v / 8) and p.sigma_latch_v > 0
    # the unit: ((11.5 x 2.2 mV)^2 + 0.33 %^2) / 10.5 um^2 + ((4 nm / 0.35 um)^2 + (2 nm / 10 um)^2) / 3
    unit = math.sqrt(((11.5 * 2.2e-3) ** 2 + 0.0033 ** 2) / 10.5 + ((4e-9 / 0.35e-6) ** 2 + (2e-9 / 10e-6) ** 2) / 3)
    assert p.unit_rel == pytest.approx(unit)
    # the Monte Carlo's draws reproduce the sigmas (40000 samples: within 3 %)
    z = model.draws(40000, sizes, np.random.default_rng(3))
    nominal = float(model.code_offset(p, 0))
    spread = np.std(model.offset(p, np.zeros(40000, bool), np.zeros(40000, int), False, z) - nominal)
    assert spread == pytest.approx(math.sqrt(sum(v ** 2 for v in sig.values())), rel=0.03)
    errors, _ = model.dac_errors(p, z)
    a2, w2 = p.unit_variance(3)
    bit4 = sum(m * m * (a2 / m + w2) for m in sizes.groups[4]) / 16 ** 2
    assert np.std(errors[:, 4]) == pytest.approx(math.sqrt(bit4), rel=0.03)


def test_kit_mismatch_reader():
    found = model.kit_mismatch(KIT_TEXT)
    assert found["nmos"] == {"vt": 0.0039, "beta": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert found["pmos"]["vt"] == 0.0022
    assert model.kit_mismatch(model.kit_mismatch_file().read_text()) == found
    with pytest.raises(model.ModelError):
        model.kit_mismatch(KIT_TEXT.replace(".param sg13g2_lv_pmos_factuo_mm  = 0.0033\n", ""))
    with pytest.raises(model.ModelError):
        model.kit_mismatch(KIT_TEXT + ".param sg13g2_lv_nmos_dw_mm = 5e-9\n")


def test_worst_error_in_both_orders_and_garbled():
    model_mv = {-1: -0.26e-3, 0: 0.0, 1: 0.27e-3}
    tran = {-1: -0.20e-3, 0: 0.01e-3, 1: 0.27e-3}
    assert model.worst_error(model_mv, tran) == pytest.approx(0.06e-3)
    assert model.worst_error(tran, model_mv) == pytest.approx(0.06e-3)
    assert model.worst_error(dict(reversed(model_mv.items())), tran) == pytest.approx(0.06e-3)
    with pytest.raises(model.ModelError):
        model.worst_error(model_mv, {0: 0.0, 1: 0.0})             # a code missing
    with pytest.raises(model.ModelError):
        model.worst_error(model_mv, {-1: 0.0, 0: math.nan, 1: 0.0})


def test_drift_of_a_model_that_does_not_move_is_zero_and_a_ptat_lsb_is_seen():
    cold = params()
    assert model.drift(cold, params(), n=200)[0] == pytest.approx(0.0, abs=1e-12)
    # gm 10 % lower at the hot end: every term through the folding nodes (the DAC's code included) grows
    # by 10 %; the pair's dVT and the latch's do not, so the change is about 10 % of the code's offset
    worst, codes, change = model.drift(cold, params(zt_ohm=1.1e5, gain=10.0), n=200)
    assert worst > 0 and np.all(np.abs(change) <= 0.11 * (np.abs(codes) + 1) * 1e-4 + 0.1 * 3e-3)


def dac_figures_text(scale=1.0, drop=None):
    lines = [f"{dacstep.code_name(code)} = {code * 15.0 * scale}" for code in range(-31, 32) if code != drop]
    lines += ["lsb_na = 15", "i_half_na = 7.5", "i_th_p1_lsb = 0.5", "i_th_m1_lsb = -0.5", "vbp_v = 0.71"]
    return spice.figures("\n".join(lines))


def test_dac_reader_known_and_garbled():
    currents, half0, half1, vbp = model.dac_figures(dac_figures_text())
    assert currents[31 + 31] == pytest.approx(465e-9) and half0 == pytest.approx(7.5e-9) and half1 == pytest.approx(7.5e-9)
    assert vbp == 0.71
    with pytest.raises(ValueError):
        model.dac_figures(dac_figures_text(drop=16))                  # a code missing
    bad = dac_figures_text()
    bad["i_th_p1_lsb"] = [1.5]                                         # the half unit added with TS = 0: swapped
    with pytest.raises(model.ModelError):
        model.dac_figures(bad)


def fold_text(**change):
    values = {name: 1.0 for name in model.FOLD}
    values.update(zt_fp_mohm=0.2, zt_fn_mohm=-0.2, vd0_mv=0.0)
    values.update(change)
    return {name: [value] for name, value in values.items()}


def test_fold_reader_checks_signs_and_presence():
    assert model.fold_figures(fold_text())["zt_fp_mohm"] == 0.2
    with pytest.raises(model.ModelError):
        model.fold_figures(fold_text(zt_fp_mohm=-0.2, zt_fn_mohm=0.2))     # swapped folding nodes
    with pytest.raises(model.ModelError):
        model.fold_figures(fold_text(gm_sink_us=-39.0))
    garbled = fold_text()
    del garbled["gm_pair_us"]
    with pytest.raises(model.ModelError):
        model.fold_figures(garbled)
    with pytest.raises(model.ModelError):
        model.fold_figures(fold_text(gain_dc=math.nan))
    with pytest.raises(model.ModelError):
        model.one({"gain": [12.6, 12.7]}, "gain", "blk_preamp.sp")           # two different values


def test_block_text_and_temperature():
    text = model.block_text(".include $ROOT/circuits/kamsa_col.spice\n.include $ROOT/circuits/kamsa_latch.spice\nX1 a b c\n")
    assert ".subckt kamsa_col" in text and "kamsa_latch.spice" not in text and ".include" not in text
    with pytest.raises(model.ModelError):
        model.block_text(".include $ROOT/circuits/kamsa_other.spice\n")
    header = ".lib x mos_tt\n.temp 27\n.param vdd=1.2\n"
    assert ".temp 105\n" in model.with_temperature(header, 105.0) and ".temp 27" not in model.with_temperature(header, 105.0)
    with pytest.raises(model.ModelError):
        model.with_temperature(".lib x mos_tt\n", 27.0)


# fold.sp's own measurement lines on a stand-in of known answers: OUTP - OUTN = 10 (BL - BLREF) + 1e5 (I(FP) -
# I(FN)) through 100 kOhm at each folding node, replicas as linear current sources
STAND_IN = """fold stand-in
VBLS bl_s 0 DC 0.15
VBLRS blr_s 0 DC 0.15
IFP 0 xcol.fp DC 0
IFN 0 xcol.fn DC 0
RFP xcol.fp 0 100k
RFN xcol.fn 0 100k
BOP xcol.outp 0 V = 1 + 5 * (v(bl_s) - v(blr_s)) + 0.5 * (v(xcol.fp) - v(xcol.fn))
BON xcol.outn 0 V = 1 - 5 * (v(bl_s) - v(blr_s)) - 0.5 * (v(xcol.fp) - v(xcol.fn))
VS xcol.xpa.s 0 0.6
VBN xcol.vbn 0 0.33
VBP xcol.vbp 0 0.71
VCMG xcol.cmg 0 0.4
VINP xcol.inp 0 0.15
VRSG rsg 0 DC 0
VRSD rsd 0 DC 0
BRS rsd 0 I = 3u + 40u * (v(rsg) - 0.33)
VRPS rps 0 DC 0
VRPG rpg 0 DC 0
VRPD rpd 0 DC 0
BRP 0 rpd I = 2u - 60u * (v(rpg) - 0.15)
VRLG rlg 0 DC 0
VRLD rld 0 DC 0
BRL 0 rld I = 1u - 3u * (v(rlg) - 0.4)
VRUG rug 0 DC 0
VRUD rud 0 DC 0
BRU 0 rud I = 15n - 0.17u * (v(rug) - 0.71)
.csparam vbpdac=0.72
.control
{control}
.endc
.end
"""


def test_fold_deck_measurement_lines(tmp_path):
    deck = (spice.ROOT / "benches" / "fold.sp").read_text()
    control = re.search(r"(?s)\n\.control\n(.*?)\n\.endc", deck)[1]
    (tmp_path / "t.sp").write_text(STAND_IN.replace("{control}", control))
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = spice.check_log(done.stdout + done.stderr, model.FOLD, done.returncode)
    got = {name: found[name][-1] for name in model.FOLD}
    assert got["gain_dc"] == pytest.approx(10.0, rel=1e-6)
    assert got["zt_fp_mohm"] == pytest.approx(0.1, rel=1e-6) and got["zt_fn_mohm"] == pytest.approx(-0.1, rel=1e-6)
    assert got["i_sink_na"] == pytest.approx(3000, rel=1e-6) and got["gm_sink_us"] == pytest.approx(40, rel=1e-6)
    assert got["i_pair_na"] == pytest.approx(2000, rel=1e-6) and got["gm_pair_us"] == pytest.approx(60, rel=1e-6)
    assert got["i_load_na"] == pytest.approx(1000, rel=1e-6) and got["g_load_us"] == pytest.approx(3, rel=1e-6)
    assert got["i_unit_na"] == pytest.approx(15, rel=1e-6) and got["gm_unit_us"] == pytest.approx(0.17, rel=1e-6)
    # the unit at the DAC bench's VBP, 10 mV higher: 15 nA - 0.17 uS x 10 mV
    assert got["i_unit_dacbias_na"] == pytest.approx(13.3, rel=1e-6)
    assert got["vd0_mv"] == pytest.approx(0.0, abs=1e-9) and got["vbp_v"] == pytest.approx(0.71)


def test_carry_dnl_of_the_weights_known_answers():
    linear = np.arange(-31, 32) * 15e-9
    assert model.carry_dnl(linear) == pytest.approx((0.0, 0.0, 0.0), abs=1e-12)
    # bit 4 one unit short on both sides (the fault trimdac_bit4_unit_short): 15 -> 16 is no step at all;
    # lsb = 30 units / 31, so the DNL is -1 exactly
    short = linear.copy()
    short[31 + 16:] -= 15e-9
    short[:31 - 15] += 15e-9
    positive, negative, worst = model.carry_dnl(short)
    assert positive == pytest.approx(-1.0) and negative == pytest.approx(-1.0) and worst == pytest.approx(1.0)
    # bit 4 a fifth of a unit long on the negative side only: +0.2 LSB there, 0 on the other (both orders)
    long = linear.copy()
    long[:31 - 15] -= 0.2 * 15e-9
    positive, negative, worst = model.carry_dnl(long)
    lsb = (long[62] - long[0]) / 62
    assert positive == pytest.approx(15e-9 / lsb - 1) and negative == pytest.approx(1.2 * 15e-9 / lsb - 1)
    assert worst == pytest.approx(abs(negative))
    with pytest.raises(model.ModelError):
        model.carry_dnl(-linear)                 # falling from -31 to +31: a swapped sign
    with pytest.raises(model.ModelError):
        model.carry_dnl(linear[:62])             # a code missing


def strobe_text(gain=9.0, y0=0.3e-3, d=1e-3, late=0.12e-9, lead=2, count=2, change=None, first_lead=5):
    """strobe_gain.sp's figures for OUTP - OUTN = gain (BL - BLREF) + y0 at every read (mV, ns)."""
    found = {"sg_points": [1000.0]}
    for level, (sign, first) in enumerate(((1, first_lead), (-1, first_lead + count + lead))):
        for j in range(count):
            k = level * count + j + 1
            vin = sign * d
            found[f"sg_vin{k}_mv"] = [vin * 1e3]
            found[f"sg_vout{k}_mv"] = [(gain * vin + y0) * 1e3]
            found[f"sg_edge{k}_ns"] = [(10e-9 + (first + j) * 50e-9 + late) * 1e9]
    for name, value in (change or {}).items():
        if value is None:
            del found[name]
        else:
            found[name] = [value]
    return found


def test_strobe_reader_known_answers():
    gain, y0 = model.strobe_figures(strobe_text())
    assert gain == pytest.approx(9.0, rel=1e-9) and y0 == pytest.approx(0.3e-3, rel=1e-9)
    # a negative intercept and another d: the line through both levels, not the +d level over d
    gain, y0 = model.strobe_figures(strobe_text(gain=11.2, y0=-0.05e-3, d=2e-3), d=2e-3)
    assert gain == pytest.approx(11.2, rel=1e-9) and y0 == pytest.approx(-0.05e-3, rel=1e-9)
    # the reads of a level averaged: +-4 uV about 9 mV at +d (within 0.1 % of the half step) move nothing
    gain, y0 = model.strobe_figures(strobe_text(y0=0.0, change={"sg_vout1_mv": 9.004, "sg_vout2_mv": 8.996}))
    assert gain == pytest.approx(9.0) and y0 == pytest.approx(0.0, abs=1e-12)


def test_strobe_reader_refuses_what_it_cannot_take():
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(gain=-9.0))                            # +d reads below -d: a swapped sign
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vin1_mv": -1.0}))          # a read at -d among the +d ones
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vin3_mv": 0.5}))           # half the difference
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(late=25.12e-9))                        # the falling edges
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(), lead=1)                             # not the settling strobes asked for
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(), first_lead=2)                       # the first level's settling strobes, likewise
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vout2_mv": 9.3168}))       # +d not settled by 16.8 uV, as at ss 27 C
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vout4_mv": -9.02}))        # the -d level not settled (20 uV)
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vout2_mv": None}))         # a read missing
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vout3_mv": math.nan}))     # garbled
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(change={"sg_vin5_mv": 1.0}))           # more reads than asked for
    bad = strobe_text()
    bad["sg_vout1_mv"] = [9.3, 9.4]                                             # printed twice, differently
    with pytest.raises(model.ModelError):
        model.strobe_figures(bad)
    with pytest.raises(model.ModelError):
        model.strobe_figures(strobe_text(count=1), count=1)                     # no settling check with one read


# strobe_gain.sp's own measurement lines and level timing (its .param, .csparam and bitline source lines) on
# a stand-in of known answers: STROBE rising through 0.6 V at 10.3 ns + k x 50 ns; OUTP - OUTN = 9 (BL_S -
# BLR_S) + 1 mV x a saw that rises from 0 at 10 ns before each rising edge to 1 at 10 ns after it and is 0
# at the falling edges. The read 0.2 ns before the edge sees 0.49 of it: y_0 = 0.49 mV, 0.5 mV at the edge
STROBE_STAND_IN = """strobe_gain stand-in
.param vdd=1.2
{lines}
VSTR strobe 0 PULSE(0 1.2 10.2n 0.2n 0.2n 24.8n 50n)
VSAW saw 0 PULSE(0 1 0.3n 20n 0.1n 1p 50n)
BOP xcol.outp 0 V = 0.6 + 4.5 * (v(bl_s) - v(blr_s)) + 1m * v(saw)
BON xcol.outn 0 V = 0.6 - 4.5 * (v(bl_s) - v(blr_s))
.control
{control}
.endc
.end
"""


def test_strobe_deck_measurement_lines(tmp_path):
    deck = (spice.ROOT / "benches" / "strobe_gain.sp").read_text()
    control = re.search(r"(?s)\n\.control\n(.*?)\n\.endc", deck)[1]
    lines = re.findall(r"(?im)^(?:\.param|\.csparam|VBLS|VBLRS)\s.*$", deck)
    assert len([line for line in lines if line.upper().startswith(("VBLS", "VBLRS"))]) == 2
    (tmp_path / "t.sp").write_text(STROBE_STAND_IN.replace("{lines}", "\n".join(lines)).replace("{control}", control))
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = spice.check_log(done.stdout + done.stderr, model.strobe_names(), done.returncode)
    # strobes 6, 7 (edges 5, 6) at +d after 5 of lead; 10, 11 (edges 9, 10) at -d after 2
    assert [found[f"sg_edge{k}_ns"][-1] for k in range(1, 5)] == pytest.approx([260.3, 310.3, 460.3, 510.3], abs=1e-3)
    gain, y0 = model.strobe_figures(found)
    assert gain == pytest.approx(9.0, rel=1e-4) and y0 == pytest.approx(0.49e-3, abs=2e-7)
