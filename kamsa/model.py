"""The column's model of input-referred errors and noise, with every parameter from block benches.

The offset of the path (V, input-referred, positive when the path reads 1 from a negative input up;
minus its trip point, as kamsa/offset.py) at a signed trim code C, with the half unit h (0 or 1), is

    vos(C, h) = vos_sys + (d_eq - vos_latch) / A_s + dVT_pair + dV_latch / A_s
                + (I_tail / gm) artanh((dI_dac(C, h) + I_mm) / I_tail)                        (1)

    d_eq      = y_0 - A_s vos_sys                                                              (1a)
    gm        = A / Z_t                                                                        (2)
    I_tail    = 2 I_side
    dI_dac(C, h) = k_bias [ sum_k b_k(|C|) W_k^sgn(C) (1 + e_k) + h H^TS (1 + e_h) ]           (3)
    I_mm      = gm_sink dVT_sink + I_sink e_sink + g_load dVT_load + I_load e_load + I_side e_pair   (4)

A (V/V) is the preamplifier's differential gain at 1 kHz with the latch as load (benches/blk_preamp.sp).
Z_t (Ohm) is the transresistance from a current into the folding node FP (and minus that from FN) to
OUTP - OUTN (benches/fold.sp): a current into FP acts as a positive input, so gm = A / Z_t is the pair's
transconductance as the trim DAC's current sees it. At a trip point the cascodes carry equal currents,
so the pair's differential current equals the current at the folding nodes; a pair in weak inversion
gives I_tail tanh(v gm / I_tail) for an input v, hence the artanh in (1), whose slope at 0 is 1 / gm
(at code 31 it adds 0.4 % to the code's offset). I_side is one side's current (fold.sp's replica).

vos_sys = vd0 / A is the column's own output difference at zero input and code 0, at DC (fold.sp: no
mismatch, so it is what the circuit's asymmetry leaves, the DAC's leakage at code 0 included).

The latch's terms. While STROBE is high the preamplifier's equalizer shorts FP to FN and OUTP to OUTN
(from about 2 ns after each rising edge to about 2 ns after the falling edge), so at a strobe the latch
sees what the preamplifier built up in the 23 ns since the switches opened, not its DC output: for an
input v held at the bitline sources, OUTP - OUTN at the strobe is A_s (v + vos_pre) + d_eq, where
vos_pre is the preamplifier's own input-referred offset at DC (every term of (1) but the latch's), A_s
< A the gain at the strobe and d_eq whatever difference the switches' opening leaves there (their
charge, the two switches' timing, the layout's asymmetry). The latch decides 1 where that exceeds its
trip point vos_latch, so the column's trip point is v = (vos_latch - d_eq) / A_s - vos_pre: the latch's
terms of (1) divide by A_s. The other terms act at the folding nodes and the outputs (the pair's, the
sinks' and the loads' mismatch, the DAC's current) and build up at the strobe through the same nodes as
the input's own current, so their input-referred values are those at DC. A_s and y_0, the intercept
(OUTP - OUTN at the strobe at zero input, code 0, no mismatch), come from benches/strobe_gain.sp (the
column with the bench's strobe source running; BL - BLREF = +d, then -d, d = 1 mV, 4 strobes each, the
outputs read 0.2 ns before the STROBE pin's last 2 rising edges of each level; strobe_figures); d_eq
(1a) is what y_0 holds beyond A_s vos_sys. vos_latch is the latch's trip point at its inputs
(benches/latch.sp with a ramp, as kamsa/latch_offset.py reads it), a 1 on Q needing INP - INN above
it; dV_latch its mismatch, at its inputs too.

The trim DAC (3): b_k(|C|) is bit k of the magnitude, W_k^+ = I(2^k) - I(0) and W_k^- = I(-2^k) - I(0)
each bit's own weight (A, differential I(FP) - I(FN); W^- < 0) from the DAC block bench (benches/dac.sp,
every code, kamsa/dacstep.py reads them), H^TS the half unit, steered against TS (TS = 0: into FN, -H0;
TS = 1: into FP, +H1; from the same bench), on only during the FSM's magnitude search. k_bias =
I_unit(VBP of the column) / I_unit(VBP of the DAC bench), both of fold.sp's replica of one unit: the DAC
bench takes VBP from a stand-in of the bias leg, not from kamsa_bias. One LSB at the input is
lsb = k_bias (I(31) - I(-31)) / 62 / gm.

Mismatch (each d or e a zero-mean Gaussian; the same draws at every temperature): from the kit's own
coefficients (sg13g2_moslv_mismatch.lib: A_VT = delvto_mm, A_b = factuo_mm, per sqrt(um^2); dW, dL
drawn once an instance) and the devices' sizes in circuits/:

    sigma(dVT) = A_VT sqrt(2 / (W L))                       between the two sides, W one side's width
    sigma(e)   = sqrt(2 (A_b^2 / (W L) + n (dW / W)^2 + (dL / L)^2 / n))   n instances a side
    DAC unit of s series devices, a group of m units:  var(e_g) = a2 / m + w2,
        a2 = ((gm_unit / I_unit)^2 A_VT^2 + A_b^2) / (s W L),  w2 = ((dW / W)^2 + (dL / L)^2) / s
    bit k: e_k = sum over its groups g of m_g e_g / 2^k;  the half unit: one stack of 2s devices

gm_sink, I_sink, g_load (dI/dVSG of a triode load), I_load, gm_unit and I_unit come from fold.sp's
replicas, bench devices of the column's sizes at their twins' terminal voltages. dV_latch's sigma is
A_VT sqrt(2 / (W L)) of the latch's input pair alone (kit), a lower bound: `make latch-offset` read
6.4 mV at tt where the pair gives 3.5 mV (docs/blocks.md); `make mc` takes the latch's sigma from its
own block bench runs over mismatch seeds instead (kamsa/mc.py); either is divided by A_s in (1). Not
modelled: the cascodes' and the CM loop's mismatch (the cascodes' through the drain conductance of the
sinks and the pair, small at 0.15 V; the CM loop's acts on the common mode), the equalizer switches'
mismatch (d_eq is the nominal circuit's), and the switches' leakage beyond the DAC bench's.

Noise: each vote adds a Gaussian of sigma vn (benches/noise.sp: the preamplifier's input-referred noise
with the latch as load, an estimate from .noise; the latch's own noise in its decision is not in it). A
vote is wrong when its noisy decision differs from the noise-free one, sign(vos).

Supply sensitivity: the column's (a column run, kamsa/trim.py's Searcher): the trip point at code +16
searched again, from below, at the DC supply 60 mV away (kamsa.trim.stepped), s_16 = d vos / d VDD.

The calibration (calibrate below) is rtl/kamsa_cal.sv's search: three sign votes at code 0 with the
half unit off, the majority sets TS and turns the half unit on; bits 4..0 each set, one settling
strobe, three votes, the bit cleared when the majority differs from TS; a magnitude that ends at 0 on
the first search votes the sign again at code 0 (half unit off) and, if that majority disagrees, flips
TS and searches once more; the final code drops the half unit; sat when the magnitude ends at 31.

    python -m kamsa.model bench [--corner tt] [--out DIR]
    python -m kamsa.model dac [--corner tt] [--seed N] [--out DIR]

The model bench (a command bench of sign-off, cell = the five cells; outside sign-off with kamsa.spice's
header and the schematics in circuits/): at the corner, the block benches above give the parameters;
the whole column with the code held on the DAC's pins (kamsa.trim's Searcher on benches/trip.sp, the
offset bench's measurement: bisection from below and from above to 5 uV, with its context reads) gives
the trip point at codes 0, +-1, +-16 and +-31 at CM 0.15 V, each search narrowed to +-20 uV around the
model's prediction (it widens itself when the trip point lies beyond; WIDTH). It prints, as name = number:

    err_mv                       max over the seven codes of |vos_model - vos_tran| (row model_match);
                                 vos_tran is minus the middle of the trip points from below and above
    vos_model_cC_mv, vos_tran_cC_mv   C in m31 m16 m1 0 p1 p16 p31
    drift_mv                     (stretch row drift) the worst |vos(105 C) - vos(27 C)| over DRIFT_N
                                 fixed-seed Monte Carlo samples of the model, each calibrated at 27 C by
                                 the FSM's search (noise-free votes) and its code held at 105 C; the
                                 parameters at 27 and at 105 C from the block benches at the corner's
                                 process and supply (fold, dac, blk_preamp, strobe_gain and latch at each)
    the parameters               gain, gain_strobe, y0_strobe_mv, d_eq_mv, gm_us, lsb_mv, bitK_lsb,
                                 half_lsb, sigmas, noise_mv, vos_latch_mv, ...

and its time (wall and the ngspice processes' CPU).

The DAC weights' bench (dac; a command bench of sign-off, cell kamsa_trimdac) runs benches/dac.sp alone
at the corner (with a mismatch sample where sign-off gives one) and prints the model's bit weights
(bitK_pos_lsb, bitK_neg_lsb: W_k / lsb) and DR5's carry DNL of those weights, carry_dnl_lsb: the larger
magnitude of (W_4^+ - sum_k<4 W_k^+) / lsb - 1 and (sum_k<4 W_k^- - W_4^-) / lsb - 1 (carry_dnl_p_lsb,
carry_dnl_m_lsb), the step from 15 to 16 (-15 to -16) that the model's code currents take.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kamsa import dacstep, latch_offset, spice, trim

BENCHES = spice.ROOT / "benches"
CIRCUITS = spice.ROOT / "circuits"
CELLS = trim.CELLS
CM = 0.15                                   # the calibration level: the searches' common mode
CODES = (-31, -16, -1, 0, 1, 16, 31)        # the codes of the row model_match
# Each code's search: +-20 uV around the model's prediction (3 halvings to the 5 uV step), from above
# +-10 uV around the trip point from below, 2 strobes of lead in its own transient; the bisection moves a
# bracket outward by itself where the trip point lies beyond it. The first run at tt (extracted core)
# searched +-80 uV, +-40 uV from above and a lead of 4: 43 strobes a code, 15.7 minutes in all, and the
# model lay within 6.3 uV of every code's trip point. With +-10 uV and the latch's trip point read in
# finer steps it lay up to 16 uV off (the latch bench's trip point moves by 0.19 mV at its inputs with
# the ramp's step), and the widened brackets took 33 strobes a code (10.6 minutes); on the searches'
# model path of tests/test_trim.py, +-20 uV takes 26 reads for any error up to 18 uV, +-10 uV 24 to 28.
# The column took 27 to 41 strobes a code with +-20 uV (tt, slow, fast; 9.5 to 12.3 minutes a corner,
# docs/model.md).
WIDTH = 4 * trim.OFFSET_STEP
ABOVE_SPAN = 2
LEAD = 2
SUPPLY_CODE = 16                            # the code whose trip point is searched again at the stepped supply
CALIBRATE_AT, RUN_AT = 27.0, 105.0          # the stretch row drift: calibrate at 27 C, run at 105 C
DRIFT_N, DRIFT_SEED = 2000, 1               # its Monte Carlo
LATCH_RAMPS = ((2e-3, 17), (8e-3, 17), (32e-3, 33))   # latch trip point: +-1 mV in 0.125 mV steps (+-5 uV at the
#                                           input), else +-4 mV, else +-16 mV
DECK_TIMEOUT = 900                          # s, one block deck
# benches/strobe_gain.sp: BL - BLREF = +d for STROBE_FIRST + STROBE_COUNT strobes, then -d for
# STROBE_LEAD + STROBE_COUNT, the last STROBE_COUNT of each read (the others settling strobes). At tt
# (schematic) the reads from the third strobe of a level on held within 0.2 uV at the outputs; at ss, 27
# C (extracted) +d still settled from the operating point by 17, 9 and 2.6 uV a strobe from the third
# strobe on (the deck's header); a level whose reads spread by more than STROBE_SETTLE of the half step
# between the levels (11 uV at the outputs at tt, 1 uV at the input) has not settled
STROBE_D, STROBE_FIRST, STROBE_LEAD, STROBE_COUNT = 1e-3, 5, 2, 2
STROBE_SETTLE = 1e-3
STROBE_LATE = 2e-9                          # the STROBE pin's rising crossing: within 2 ns after the source's


class ModelError(trim.BenchError):
    """A block bench failed or printed what the model can't take: no model."""


def tag(code):
    """The figure names' form of a code: m31, 0, p16."""
    return "0" if code == 0 else f"{'m' if code < 0 else 'p'}{abs(code)}"


# --- the kit's mismatch coefficients and the devices' sizes --------------------------------------------

def kit_mismatch(text):
    """{'nmos'|'pmos': {'vt': V um, 'beta': um, 'dw': m, 'dl': m}} from sg13g2_moslv_mismatch.lib's text."""
    found = {}
    for kind in ("nmos", "pmos"):
        values = {}
        for key, name in (("vt", "delvto"), ("beta", "factuo"), ("dw", "dw"), ("dl", "dl")):
            hits = re.findall(rf"(?im)^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)\s*$", text)
            if len(hits) != 1:
                raise ModelError(f"the kit's mismatch file gives sg13g2_lv_{kind}_{name}_mm {len(hits)} times, not once")
            values[key] = float(hits[0])
        found[kind] = values
    return found


def kit_mismatch_file():
    return spice.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


SI = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def si(text):
    """'39u' -> 3.9e-05."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a size")
    return float(match[1]) * SI[match[2]]


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    w: float        # m, the instance's whole width (all fingers)
    l: float
    ng: int = 1
    m: int = 1


def devices(text, subckt):
    """The kit MOS instances of one subcircuit of a netlist's text."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends\b", text)
    if not body:
        raise ModelError(f"no subcircuit {subckt}")
    found = []
    for line in body[1].split("\n"):
        words = line.split(";")[0].split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sg13_lv_"):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[6:]).lower()))
        found.append(Device(words[0], tuple(w.upper() for w in words[1:5]), words[5], si(params["w"]), si(params["l"]),
                            int(params.get("ng", 1)), int(params.get("m", 1))))
    return found


def pick(found, what, **nodes):
    """The devices whose nodes (d, g, s) are as named; at least one, all of one size."""
    index = {"d": 0, "g": 1, "s": 2}
    chosen = [dev for dev in found if all(dev.nodes[index[key]] == value for key, value in nodes.items())]
    if not chosen:
        raise ModelError(f"no {what} ({nodes}) in the netlist")
    if len({(dev.model, dev.w, dev.l, dev.ng, dev.m) for dev in chosen}) != 1:
        raise ModelError(f"the {what} devices differ in size: {[dev.name for dev in chosen]}")
    return chosen


@dataclass
class Sizes:
    """The sizes that the model's mismatch and the replicas take, read from circuits/."""
    pair: list
    sink: list
    load: list
    unit: Device
    unit_series: int
    half_series: int
    latch_pair: list
    groups: tuple       # dacstep.groups_of: each bit's groups' unit counts

    @classmethod
    def read(cls, folder=CIRCUITS):
        pre = devices((folder / "kamsa_preamp.spice").read_text(), "kamsa_preamp")
        dac_text = (folder / "kamsa_trimdac.spice").read_text()
        dac = devices(dac_text, "kamsa_trimdac")
        half = devices(dac_text, "kamsa_trimdac_half")
        lat = devices((folder / "kamsa_latch.spice").read_text(), "kamsa_latch")
        # a unit: the stack of bit 0 (VDD to B0 through its inner nodes), gates on VBP
        stack = [dev for dev in dac if dev.nodes[1] == "VBP" and re.fullmatch(r"XU0_0_\d+", dev.name.upper())]
        if not stack or len({(dev.w, dev.l, dev.m) for dev in stack}) != 1:
            raise ModelError("no unit stack of bit 0 (XU0_0_*) of one size in kamsa_trimdac")
        if not half or len({(dev.w, dev.l) for dev in half}) != 1 or (half[0].w, half[0].l) != (stack[0].w, stack[0].l):
            raise ModelError("the half unit is not a stack of the unit's devices")
        return cls(pair=pick(pre, "input pair (INP side)", g="INP"), sink=pick(pre, "sink at FP", d="FP", g="VBN"),
                   load=pick(pre, "load at OUTP", d="OUTP", g="CMG"), unit=stack[0], unit_series=len(stack),
                   half_series=len(half), latch_pair=pick(lat, "latch input pair (GP side)", g="GP"),
                   groups=dacstep.groups_of(dac_text))

    def replica_params(self):
        """fold.sp's replica parameters."""
        pair, sink, load = self.pair[0], self.sink[0], self.load[0]
        if len(self.sink) != 1 or len(self.load) != 1:
            raise ModelError("fold.sp's replicas take one sink and one load instance a side")
        return [("sink_w", f"{sink.w:.6g}"), ("sink_l", f"{sink.l:.6g}"), ("sink_ng", sink.ng),
                ("pair_w", f"{pair.w:.6g}"), ("pair_l", f"{pair.l:.6g}"), ("pair_ng", pair.ng), ("pair_m", len(self.pair) * pair.m),
                ("load_w", f"{load.w:.6g}"), ("load_l", f"{load.l:.6g}"),
                ("unit_w", f"{self.unit.w:.6g}"), ("unit_l", f"{self.unit.l:.6g}")]


def area_um2(devs):
    """(one side's W L in um^2, its count of instances, the instances' width in m)."""
    width = sum(dev.w * dev.m for dev in devs)
    return width * devs[0].l * 1e12, sum(dev.m for dev in devs), devs[0].w


def sigma_vt(coeff, devs):
    """sigma(dVT) between two sides (V): A_VT sqrt(2 / (W L))."""
    area, _, _ = area_um2(devs)
    return coeff["vt"] * math.sqrt(2.0 / area)


def sigma_beta(coeff, devs):
    """sigma(e), the relative current error between two sides: sqrt(2 (A_b^2/(WL) + n (dW/W)^2 + (dL/L)^2/n))."""
    area, count, width = area_um2(devs)
    whole = width * count
    return math.sqrt(2.0 * (coeff["beta"] ** 2 / area + count * (coeff["dw"] / whole) ** 2
                            + (coeff["dl"] / devs[0].l) ** 2 / count))


# --- the parameters at one temperature ----------------------------------------------------------------

@dataclass
class Params:
    """The model's parameters at one corner and temperature, from the block benches (SI units)."""
    corner: str
    process: str
    vdd: float
    temp: float
    gain: float             # A, blk_preamp.sp at 1 kHz
    f3db_mhz: float
    gain_strobe: float      # A_s, strobe_gain.sp: OUTP - OUTN at the strobe per volt of input
    y0_strobe_v: float      # y_0, strobe_gain.sp: OUTP - OUTN at the strobe at zero input, code 0
    gain_dc: float          # fold.sp's own, a check of A
    zt_ohm: float           # Z_t, fold.sp: (zt_fp - zt_fn) / 2
    vd0_v: float            # fold.sp: OUTP - OUTN at zero input, code 0
    i_side: float           # fold.sp's replicas
    gm_pair: float
    i_sink: float
    gm_sink: float
    i_load: float
    g_load: float
    i_unit: float
    gm_unit: float
    k_bias: float
    code_a: np.ndarray      # the DAC bench's 63 code currents, A, codes -31..31
    half0_a: float          # half unit with TS = 0 (into FN), magnitude, A
    half1_a: float          # with TS = 1 (into FP)
    vbp_dac: float
    strobe_points: float = math.nan  # strobe_gain.sp's time points (its cost)
    vn_rms_v: float = math.nan      # noise.sp; nan where not run
    vos_latch_v: float = math.nan   # latch.sp, at the latch's inputs; nan where not run
    latch_step_v: float = math.nan
    sigma_latch_v: float = math.nan  # the latch's own offset sigma at its inputs (kit pair estimate, or measured)
    coeff: dict = field(default_factory=dict)
    sizes: Sizes = None

    # (2) and the derived figures
    @property
    def gm(self):
        return self.gain / self.zt_ohm

    @property
    def i_tail(self):
        return 2.0 * self.i_side

    def current(self, code):
        return float(self.code_a[code + 31])

    @property
    def w_pos(self):
        """W_k^+ = I(2^k) - I(0), A."""
        return np.array([self.current(2 ** k) - self.current(0) for k in range(5)])

    @property
    def w_neg(self):
        """W_k^- = I(-2^k) - I(0), A (negative)."""
        return np.array([self.current(-2 ** k) - self.current(0) for k in range(5)])

    @property
    def lsb_a(self):
        return self.k_bias * (self.current(31) - self.current(-31)) / 62.0

    @property
    def lsb_v(self):
        return self.lsb_a / self.gm

    @property
    def vos_sys_v(self):
        return self.vd0_v / self.gain

    @property
    def d_eq_v(self):
        """(1a): d_eq = y_0 - A_s vos_sys, at the outputs."""
        return self.y0_strobe_v - self.gain_strobe * self.vos_sys_v

    # mismatch sigmas, input-referred where named _v, relative where named rel
    def sigmas(self):
        """{term: input-referred sigma, V} of (1) and (4), first order; the DAC's separately (unit_rel)."""
        c, s = self.coeff, self.sizes
        return {"pair_vt": sigma_vt(c["pmos"], s.pair),
                "pair_beta": self.i_side * sigma_beta(c["pmos"], s.pair) / self.gm,
                "sink_vt": self.gm_sink * sigma_vt(c["nmos"], s.sink) / self.gm,
                "sink_beta": self.i_sink * sigma_beta(c["nmos"], s.sink) / self.gm,
                "load_vt": self.g_load * sigma_vt(c["pmos"], s.load) / self.gm,
                "load_beta": self.i_load * sigma_beta(c["pmos"], s.load) / self.gm,
                "latch": self.sigma_latch_v / self.gain_strobe}

    def unit_variance(self, series):
        """(a2, w2) of a stack of `series` unit devices: var(e) = a2 / m + w2 for a group of m."""
        pmos, unit = self.coeff["pmos"], self.sizes.unit
        area = series * unit.w * unit.l * 1e12
        a2 = ((self.gm_unit / self.i_unit * pmos["vt"]) ** 2 + pmos["beta"] ** 2) / area
        w2 = ((pmos["dw"] / unit.w) ** 2 + (pmos["dl"] / unit.l) ** 2) / series
        return a2, w2

    @property
    def unit_rel(self):
        """One unit's relative sigma (a group of one)."""
        a2, w2 = self.unit_variance(self.sizes.unit_series)
        return math.sqrt(a2 + w2)


def latch_pair_sigma(coeff, sizes):
    """The latch's offset sigma at its inputs from its input pair alone (kit): A_VT sqrt(2 / (W L))."""
    return sigma_vt(coeff["nmos"], sizes.latch_pair)


# --- (1): the offset --------------------------------------------------------------------------------

TERMS = ("pair_vt", "pair_beta", "sink_vt", "sink_beta", "load_vt", "load_beta", "latch")


def draws(n, sizes, rng):
    """Standard normals for n samples: one column a term of TERMS, then two a DAC group (dVT, e), then
    two for the half unit; in that fixed order."""
    groups = sum(len(units) for units in sizes.groups)
    return rng.standard_normal((n, len(TERMS) + 2 * groups + 2))


def dac_errors(p, z):
    """(e_k for k = 0..4, shape (n, 5); e_h, shape (n,)) from the draws z: var(e_g) = a2/m + w2 as the
    (dVT, e) pair of each group, e_g = (gm_unit / I_unit) dVT + e."""
    pmos, unit = p.coeff["pmos"], p.sizes.unit
    column = len(TERMS)
    errors = np.zeros((z.shape[0], 5))
    for k, units in enumerate(p.sizes.groups):
        for m in units:
            area = p.sizes.unit_series * m * unit.w * unit.l * 1e12
            dvt = pmos["vt"] / math.sqrt(area) * z[:, column]
            rest = math.sqrt(pmos["beta"] ** 2 / area + ((pmos["dw"] / unit.w) ** 2 + (pmos["dl"] / unit.l) ** 2)
                             / p.sizes.unit_series) * z[:, column + 1]
            errors[:, k] += m * (p.gm_unit / p.i_unit * dvt + rest) / 2 ** k
            column += 2
    area = p.sizes.half_series * unit.w * unit.l * 1e12
    half = (p.gm_unit / p.i_unit * pmos["vt"] / math.sqrt(area) * z[:, column]
            + math.sqrt(pmos["beta"] ** 2 / area + ((pmos["dw"] / unit.w) ** 2 + (pmos["dl"] / unit.l) ** 2)
                        / p.sizes.half_series) * z[:, column + 1])
    return errors, half


def dac_current(p, sign, magnitude, half, errors=None, half_error=None):
    """(3): dI_dac, A, for arrays sign (True: TS = 1), magnitude (0..31), half (bool)."""
    sign, magnitude, half = np.broadcast_arrays(np.asarray(sign, bool), np.asarray(magnitude, int), np.asarray(half, bool))
    bits = (magnitude[..., None] >> np.arange(5)) & 1
    weights = np.where(sign[..., None], p.w_neg, p.w_pos)
    if errors is not None:
        weights = weights * (1.0 + errors)
    units = np.where(sign, p.half1_a, -p.half0_a) * (1.0 if half_error is None else 1.0 + half_error)
    return p.k_bias * ((bits * weights).sum(axis=-1) + half * units)


def offset(p, sign, magnitude, half=False, z=None):
    """(1): vos, V, at the code (sign, magnitude) with the half unit `half`; z: the draws (None: nominal)."""
    if z is None:
        current = dac_current(p, sign, magnitude, half)
        voltage = 0.0
        mismatch = 0.0
    else:
        errors, half_error = dac_errors(p, z)
        current = dac_current(p, sign, magnitude, half, errors, half_error)
        sig = p.sigmas()
        # (4): the current-type terms at the folding nodes, back in A; the voltage-type ones in V
        mismatch = p.gm * sum(sig[name] * z[:, TERMS.index(name)] for name in
                              ("pair_beta", "sink_vt", "sink_beta", "load_vt", "load_beta"))
        voltage = sig["pair_vt"] * z[:, TERMS.index("pair_vt")] + sig["latch"] * z[:, TERMS.index("latch")]
    latch = 0.0 if math.isnan(p.vos_latch_v) else p.vos_latch_v
    ratio = (current + mismatch) / p.i_tail
    if np.any(np.abs(ratio) >= 1):
        raise ModelError("the folding nodes' current exceeds the pair's tail current")
    return p.vos_sys_v + (p.d_eq_v - latch) / p.gain_strobe + voltage + p.i_tail / p.gm * np.arctanh(ratio)


def code_offset(p, code, z=None):
    """vos at a signed code, half unit off."""
    code = np.asarray(code)
    return offset(p, code < 0, np.abs(code), False, z)


# --- the calibration FSM's search (rtl/kamsa_cal.sv) ----------------------------------------------------

WAIT = 48
SIGN_VOTE = WAIT + 1          # strobe of the first sign vote (49)
SEARCH = WAIT + 4             # strobe of bit 4's settling strobe in the first search (52)
REVOTE = SEARCH + 20          # first strobe of the re-vote at code 0 (72)
RERUN = REVOTE + 3            # bit 4's settling strobe of the repeated search (75)
DONE, DONE_REVOTE, DONE_RERUN = REVOTE, RERUN, RERUN + 20     # done rises on strobe 72, 75 or 95


@dataclass
class Calibration:
    sign: np.ndarray        # TS (True: the offset was voted positive, the DAC opposes it)
    magnitude: np.ndarray
    sat: np.ndarray
    done: np.ndarray        # the strobe on which done rises
    votes: int
    wrong: int

    @property
    def code(self):
        return np.where(self.sign, -self.magnitude, self.magnitude)


def calibrate(offset_of, decide, n):
    """The FSM's search on n samples at once.

    offset_of(sign, magnitude, half) -> each sample's offset (V) at that code; decide(v, strobe) -> each
    sample's decision (True: reads 1) for its offset v on the vote sampled at that strobe (the falling
    edge's number after reset release). A vote is wrong where decide differs from v > 0."""
    count = {"votes": 0, "wrong": 0}

    def vote3(sign, magnitude, half, active, first):
        v = offset_of(sign, magnitude, half)
        ideal = v > 0
        d = [np.asarray(decide(v, first + i), bool) for i in range(3)]
        count["votes"] += 3 * int(active.sum())
        count["wrong"] += sum(int(((di != ideal) & active).sum()) for di in d)
        return (d[0] & d[1]) | ((d[0] | d[1]) & d[2])

    def search(sign, magnitude, active, start):
        for j, bit in enumerate((16, 8, 4, 2, 1)):
            magnitude = np.where(active, magnitude | bit, magnitude)
            keep = vote3(sign, magnitude, True, active, start + 4 * j + 1) == sign
            magnitude = np.where(active & ~keep, magnitude & ~bit, magnitude)
        return magnitude

    every = np.ones(n, bool)
    zero = np.zeros(n, int)
    sign = vote3(np.zeros(n, bool), zero, False, every, SIGN_VOTE)
    magnitude = search(sign, zero, every, SEARCH)
    ended_zero = magnitude == 0
    again = vote3(sign, zero, False, ended_zero, REVOTE)
    flip = ended_zero & (again != sign)
    sign = np.where(flip, again, sign)
    magnitude = search(sign, magnitude, flip, RERUN)
    done = np.where(flip, DONE_RERUN, np.where(ended_zero, DONE_REVOTE, DONE))
    return Calibration(sign, magnitude, magnitude == 31, done, count["votes"], count["wrong"])


def drift(cold, hot, n=DRIFT_N, seed=DRIFT_SEED):
    """The stretch row drift: |vos(hot) - vos(cold)| at the code that the FSM's search (noise-free)
    finds on the model at `cold`, worst over n samples; (worst, the codes, the changes) in V."""
    z = draws(n, cold.sizes, np.random.default_rng(seed))
    found = calibrate(lambda s, m, h: offset(cold, s, m, h, z), lambda v, strobe: v > 0, n)
    change = offset(hot, found.sign, found.magnitude, False, z) - offset(cold, found.sign, found.magnitude, False, z)
    return float(np.max(np.abs(change))), found.code, change


# --- block benches at a corner and temperature -----------------------------------------------------------

COLUMN_INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/circuits/kamsa_col\.spice\s*$")
LEAF_INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/circuits/(kamsa_(?:bias|preamp|trimdac|calsw|latch))\.spice\s*$")


def block_text(template_text):
    """A block deck's text with its includes of circuits/ taken out: the column's wiring (kamsa_col.spice
    without its includes) in place of its file, the leaf cells dropped (the kit run's netlist brings
    them, extracted where sign-off extracts them)."""
    column = (CIRCUITS / "kamsa_col.spice").read_text()
    column = "\n".join(line for line in column.split("\n") if not line.lower().startswith(".include"))
    text = COLUMN_INCLUDE.sub(lambda _: column, template_text)
    text = LEAF_INCLUDE.sub("", text)
    if re.search(r"(?im)^\.include\s+\$ROOT/circuits/", text):
        raise ModelError("a block deck includes a file of circuits/ that is no leaf cell")
    return text


def with_temperature(header, temp):
    """A header's text with its one .temp line at temp."""
    lines = re.findall(r"(?im)^\.temp\s+\S+\s*$", header)
    if len(lines) != 1:
        raise ModelError(f"the header holds {len(lines)} .temp lines, not one")
    return re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)


class Kit:
    """Runs block decks at one corner (a kamsa.trim.Setup's header, netlist and folder), at any temperature."""

    def __init__(self, setup, corner):
        self.setup, self.corner = setup, corner
        self.base = Path(setup.header).read_text()
        self.cpu = {}           # s of ngspice CPU by deck, over every temperature


    def deck(self, template, temp, params=()):
        folder = self.setup.folder / f"{Path(template).stem}_t{temp:g}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(with_temperature(self.base, temp))
        title, body = spice.expand(block_text((BENCHES / template).read_text())).split("\n", 1)
        body = re.sub(r"(?im)^\.end\s*$", "", body)
        extra = "".join(f".param {key}={value}\n" for key, value in params)
        text = (f"{title}\n.include {header}\n.include {self.setup.netlist}\n.include {self.setup.stdcells}\n"
                f"{body}\n{extra}.end\n")
        path = folder / f"{Path(template).stem}.sp"
        path.write_text(text)
        return path

    def run(self, template, temp, params=(), expected=()):
        """Run a block deck; its figures. Any fault of its log, or a missing figure, is a ModelError."""
        path = self.deck(template, temp, params)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        env.setdefault("SPICE_USERINIT_DIR", str(self.setup.folder))
        before = children_cpu()
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True,
                                  text=True, timeout=DECK_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice took more than {DECK_TIMEOUT} s on {path}") from None
        self.cpu[Path(template).stem] = self.cpu.get(Path(template).stem, 0.0) + children_cpu() - before
        text = done.stdout + done.stderr
        (path.parent / "run.log").write_text(text)
        try:
            return spice.check_log(text, expected, done.returncode, f"ngspice on {path}")
        except spice.SimError as error:
            raise ModelError(str(error)) from None


def one(found, name, where):
    """The value of a figure printed once, or printed again with the same value (blk_preamp's gain)."""
    values = found.get(name)
    if not values:
        raise ModelError(f"{where} printed no {name}")
    if any(not math.isfinite(value) for value in values) or max(values) - min(values) > 1e-9 * max(1.0, abs(values[0])):
        raise ModelError(f"{where}: {name} = {values}")
    return values[-1]


FOLD = ("vd0_mv", "gain_dc", "zt_fp_mohm", "zt_fn_mohm", "i_sink_na", "gm_sink_us", "i_pair_na", "gm_pair_us",
        "i_load_na", "g_load_us", "i_unit_na", "gm_unit_us", "i_unit_dacbias_na", "vfp_v", "vbp_v")
DAC = ("lsb_na", "i_half_na", "i_th_p1_lsb", "i_th_m1_lsb", "vbp_v")


def strobe_names(count=STROBE_COUNT):
    """strobe_gain.sp's figures for 2 count reads."""
    return tuple(f"sg_{what}{k}_{unit}" for k in range(1, 2 * count + 1)
                 for what, unit in (("vin", "mv"), ("vout", "mv"), ("edge", "ns"))) + ("sg_points",)


def strobe_figures(found, count=STROBE_COUNT, d=STROBE_D, lead=STROBE_LEAD, first_lead=STROBE_FIRST):
    """(A_s, y_0 in V) from benches/strobe_gain.sp's figures: the line through the two levels' mean reads,
    its slope per volt of BL - BLREF and its value at zero input. Each read must lie at its own rising
    edge (the strobe source's edge k at T0 + k PERIOD, the pin within STROBE_LATE after it; the counted
    ones of the first level are k = first_lead .. first_lead + count - 1, of the second first_lead + count
    + lead .. first_lead + lead + 2 count - 1), at its level's input (+d, then -d, within 1 %), and
    within STROBE_SETTLE of its level's other reads; +d must read above -d. Anything else, a figure
    missing or printed twice among them, is a ModelError."""
    where = "strobe_gain.sp"
    if count < 2:
        raise ModelError("the strobe bench's settling check needs two reads a level")
    if found.get(f"sg_vin{2 * count + 1}_mv"):
        raise ModelError(f"{where} printed more than the {2 * count} reads asked for")
    levels = []
    for level, (sign, first) in enumerate(((1, first_lead), (-1, first_lead + count + lead))):
        vins, vouts = [], []
        for j in range(count):
            k = level * count + j + 1
            vin = one(found, f"sg_vin{k}_mv", where) * 1e-3
            vout = one(found, f"sg_vout{k}_mv", where) * 1e-3
            late = one(found, f"sg_edge{k}_ns", where) * 1e-9 - (trim.T0 + (first + j) * trim.PERIOD)
            if not 0 <= late <= STROBE_LATE:
                raise ModelError(f"{where}: read {k} lies {late * 1e9:.4g} ns after the strobe source's edge {first + j}, "
                                 f"not within {STROBE_LATE * 1e9:g} ns: not that strobe's rising edge")
            if abs(vin - sign * d) > 0.01 * d:
                raise ModelError(f"{where}: read {k} has BL - BLREF = {vin * 1e3:.6g} mV, not {sign * d * 1e3:g} mV")
            vins.append(vin)
            vouts.append(vout)
        levels.append((sum(vins) / count, sum(vouts) / count, max(vouts) - min(vouts)))
    (vp, yp, spread_p), (vm, ym, spread_m) = levels
    if not yp > ym:
        raise ModelError(f"{where}: OUTP - OUTN reads {yp * 1e3:.6g} mV at +d and {ym * 1e3:.6g} mV at -d: "
                         "+d must read above -d (swapped sign?)")
    half = (yp - ym) / 2
    for name, spread in (("+d", spread_p), ("-d", spread_m)):
        if spread > STROBE_SETTLE * half:
            raise ModelError(f"{where}: the reads at {name} spread by {spread * 1e6:.4g} uV, more than "
                             f"{STROBE_SETTLE:g} of the half step {half * 1e3:.4g} mV: not settled")
    gain = (yp - ym) / (vp - vm)
    return gain, yp - gain * vp


def dac_figures(found):
    """(63 code currents A, half0 A, half1 A, vbp V) from the DAC bench's figures."""
    currents = dacstep.currents(found) * 1e-9
    lsb = one(found, "lsb_na", "dac.sp") * 1e-9
    # TH = 1 at code +1 (TS = 0): the half unit into FN; at code -1 (TS = 1): into FP
    half0 = currents[32] - one(found, "i_th_p1_lsb", "dac.sp") * lsb
    half1 = one(found, "i_th_m1_lsb", "dac.sp") * lsb - currents[30]
    half = one(found, "i_half_na", "dac.sp") * 1e-9
    if not (half0 > 0 and half1 > 0 and abs(half0 - half) <= 0.02 * half):
        raise ModelError(f"the DAC bench's half unit reads {half0:.4g} / {half1:.4g} A (i_half_na {half:.4g} A): wrong sign or code")
    return currents, half0, half1, one(found, "vbp_v", "dac.sp")


def fold_figures(found):
    values = {name: one(found, name, "fold.sp") for name in FOLD}
    if not (values["zt_fp_mohm"] > 0 > values["zt_fn_mohm"]):
        raise ModelError(f"fold.sp: the transresistances from FP and FN read {values['zt_fp_mohm']:g} and "
                         f"{values['zt_fn_mohm']:g} MOhm: a current into FP must raise OUTP - OUTN, into FN lower it")
    for name in ("i_sink_na", "gm_sink_us", "i_pair_na", "gm_pair_us", "i_load_na", "g_load_us", "i_unit_na", "gm_unit_us",
                 "i_unit_dacbias_na", "gain_dc"):
        if not values[name] > 0:
            raise ModelError(f"fold.sp: {name} = {values[name]:g} is not positive")
    return values


def latch_trip(kit, temp):
    """The latch's trip point at its inputs (V) and the ramp's step, from benches/latch.sp as
    kamsa/latch_offset.py reads it; a narrow ramp first, a wide one if the trip point lies beyond it."""
    for ramp, count in LATCH_RAMPS:
        params = [("vid", 0), ("per", "10n"), ("t1", "150n"), ("tmax", "50p"), ("ncount", count), ("ramp", f"{ramp:g}")]
        found = kit.run("latch.sp", temp, params)
        try:
            vos, _ = latch_offset.trip_band(latch_offset.strobes(found, count))
        except latch_offset.OffsetError as error:
            if "outside the ramp" in str(error) and (ramp, count) != LATCH_RAMPS[-1]:
                continue
            raise ModelError(f"latch.sp: {error}") from None
        return vos * 1e-3, ramp / (count - 1)
    raise ModelError("unreachable")


def measure(kit, temp, sizes, coeff, full=True):
    """The model's parameters at the kit's corner and `temp`: dac.sp, fold.sp and blk_preamp.sp; with
    full, also noise.sp and latch.sp."""
    currents, half0, half1, vbp_dac = dac_figures(kit.run("dac.sp", temp))
    fold = fold_figures(kit.run("fold.sp", temp, sizes.replica_params() + [("vbp_dac", f"{vbp_dac:.9g}")], FOLD))
    pre = kit.run("blk_preamp.sp", temp, expected=("gain", "f3db_mhz"))
    strobe = kit.run("strobe_gain.sp", temp, [("d", f"{STROBE_D:g}"), ("nfirst", STROBE_FIRST), ("nlead", STROBE_LEAD), ("ncount", STROBE_COUNT)],
                     strobe_names())
    gain_strobe, y0 = strobe_figures(strobe)
    p = Params(corner=kit.corner, process=kit.setup.process, vdd=kit.setup.vdd, temp=temp,
               gain=one(pre, "gain", "blk_preamp.sp"), f3db_mhz=one(pre, "f3db_mhz", "blk_preamp.sp"),
               gain_strobe=gain_strobe, y0_strobe_v=y0,
               gain_dc=fold["gain_dc"], zt_ohm=0.5e6 * (fold["zt_fp_mohm"] - fold["zt_fn_mohm"]), vd0_v=fold["vd0_mv"] * 1e-3,
               i_side=fold["i_pair_na"] * 1e-9, gm_pair=fold["gm_pair_us"] * 1e-6, i_sink=fold["i_sink_na"] * 1e-9,
               gm_sink=fold["gm_sink_us"] * 1e-6, i_load=fold["i_load_na"] * 1e-9, g_load=fold["g_load_us"] * 1e-6,
               i_unit=fold["i_unit_na"] * 1e-9, gm_unit=fold["gm_unit_us"] * 1e-6,
               k_bias=fold["i_unit_na"] / fold["i_unit_dacbias_na"], code_a=currents, half0_a=half0, half1_a=half1,
               vbp_dac=vbp_dac, coeff=coeff, sizes=sizes)
    p.sigma_latch_v = latch_pair_sigma(coeff, sizes)
    if not p.gain > 0:
        raise ModelError(f"blk_preamp.sp: gain = {p.gain:g}")
    if abs(p.gain_dc - p.gain) > 0.02 * p.gain:
        raise ModelError(f"the gain at DC (fold.sp, {p.gain_dc:.4g}) and at 1 kHz (blk_preamp.sp, {p.gain:.4g}) differ by more than 2 %")
    if p.gain_strobe > 1.02 * p.gain:
        raise ModelError(f"the gain at the strobe (strobe_gain.sp, {p.gain_strobe:.4g}) exceeds the DC gain ({p.gain:.4g}): "
                         "the outputs settle from the equalizer's zero towards their DC value")
    p.strobe_points = one(strobe, "sg_points", "strobe_gain.sp")
    if full:
        p.vn_rms_v = one(kit.run("noise.sp", temp, expected=("vn_rms_mv",)), "vn_rms_mv", "noise.sp") * 1e-3
        p.vos_latch_v, p.latch_step_v = latch_trip(kit, temp)
    return p


def parameter_lines(p, suffix=""):
    """The model's parameters as figures (name = number)."""
    sig = p.sigmas()
    raw = math.sqrt(sum(value ** 2 for value in sig.values()))
    lines = [f"gain{suffix} = {p.gain:.5g}", f"gain_strobe{suffix} = {p.gain_strobe:.5g}",
             f"y0_strobe{suffix}_mv = {p.y0_strobe_v * 1e3:.5g}", f"d_eq{suffix}_mv = {p.d_eq_v * 1e3:.5g}",
             f"eq_term{suffix}_mv = {p.d_eq_v / p.gain_strobe * 1e3:.5g}",
             f"f3db{suffix}_mhz = {p.f3db_mhz:.4g}", f"gm{suffix}_us = {p.gm * 1e6:.5g}",
             f"gm_pair{suffix}_us = {p.gm_pair * 1e6:.5g}", f"i_tail{suffix}_ua = {p.i_tail * 1e6:.5g}",
             f"lsb{suffix}_mv = {p.lsb_v * 1e3:.5g}", f"lsb{suffix}_na = {p.lsb_a * 1e9:.5g}", f"k_bias{suffix} = {p.k_bias:.5g}"]
    for k in range(5):
        lines.append(f"bit{k}_pos{suffix}_lsb = {p.k_bias * p.w_pos[k] / p.lsb_a:.5g}")
        lines.append(f"bit{k}_neg{suffix}_lsb = {-p.k_bias * p.w_neg[k] / p.lsb_a:.5g}")
    lines += [f"half_ts0{suffix}_lsb = {p.k_bias * p.half0_a / p.lsb_a:.5g}", f"half_ts1{suffix}_lsb = {p.k_bias * p.half1_a / p.lsb_a:.5g}",
              f"vos_sys{suffix}_mv = {p.vos_sys_v * 1e3:.5g}"]
    lines += [f"sigma_{name}{suffix}_mv = {value * 1e3:.4g}" for name, value in sig.items()]
    lines += [f"sigma_raw{suffix}_mv = {raw * 1e3:.4g}", f"sigma_unit{suffix}_pct = {p.unit_rel * 100:.4g}"]
    if not math.isnan(p.vn_rms_v):
        lines.append(f"noise{suffix}_mv = {p.vn_rms_v * 1e3:.4g}")
    if not math.isnan(p.vos_latch_v):
        lines += [f"vos_latch{suffix}_mv = {p.vos_latch_v * 1e3:.4g}", f"latch_step{suffix}_mv = {p.latch_step_v * 1e3:.4g}",
                  f"latch_term{suffix}_mv = {-p.vos_latch_v / p.gain_strobe * 1e3:.5g}"]
    if not math.isnan(p.strobe_points):
        lines.append(f"strobe_points{suffix} = {p.strobe_points:g}")
    return lines


# --- the model bench ---------------------------------------------------------------------------------

def worst_error(model, tran):
    """err_mv's figure: the largest |model - transistors| over the codes of both {code: V} (same codes)."""
    if set(model) != set(tran) or not model:
        raise ModelError(f"the model's codes {sorted(model)} and the transistors' {sorted(tran)} differ")
    values = [abs(model[code] - tran[code]) for code in model]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("an offset is not finite")
    return max(values)


def column_lines(searcher, setup, predicted):
    """The column with each code held: trip points from below and from above at CM 0.15 V, each search
    in a transient of its own from its operating point, around the model's prediction; then code +16's
    trip point again, from below, at the stepped supply. Returns ({code: vos_tran}, lines, s_16)."""
    trtol, reltol = searcher.searches
    searcher.session.send(f"set xtrtol={trtol}", f"option reltol={reltol}")
    tran, lines, found16 = {}, [], None
    for code in CODES:
        guess = -predicted[code]              # the trip point is minus the offset
        searcher.hold_code(code)
        searcher.begin(CM, guess - WIDTH)
        found = searcher.locate(CM, guess, WIDTH, trim.OFFSET_STEP, lead=LEAD, above_span=ABOVE_SPAN)
        tran[code] = found.offset
        if code == SUPPLY_CODE:
            found16 = found
        lines += [f"trip_c{tag(code)}_below_uv = {round(found.below * 1e6, 3):.6g}",
                  f"trip_c{tag(code)}_above_uv = {round(found.above * 1e6, 3):.6g}",
                  f"band_c{tag(code)}_uv = {found.band * 1e6:.4g}"]
    level = trim.stepped(setup.vdd)
    searcher.hold_code(SUPPLY_CODE)
    searcher.set_supply(level)
    searcher.begin(CM, found16.below - WIDTH)
    first = searcher.edge + 1
    moved = searcher.locate(CM, found16.below, WIDTH, trim.OFFSET_STEP, both=False, lead=LEAD)
    trim.supply_check(searcher.mean_supply(first, searcher.edge), level, f"{level:g} V")
    sens = (-moved.below + found16.below) / (level - setup.vdd)
    lines += [f"vdd_step_v = {level:.4g}", f"trip_c{tag(SUPPLY_CODE)}_stepped_below_uv = {round(moved.below * 1e6, 3):.6g}",
              f"supply_sens_c{tag(SUPPLY_CODE)}_mv_per_v = {sens * 1e3:.4g}"]
    return tran, lines, sens


def children_cpu():
    """CPU of this process's waited-for children (the ngspice runs), s."""
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return kids.ru_utime + kids.ru_stime


def cpu_seconds():
    """CPU of this process and its waited-for children (the ngspice runs), s."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def bench(setup, corner):
    """The model bench at one corner: block benches, the model, the column's trip points, drift."""
    start = time.monotonic()
    sizes, coeff = Sizes.read(), kit_mismatch(kit_mismatch_file().read_text())
    kit = Kit(setup, corner)
    own = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_DIR") else spice.corner(corner)["temp"]
    p = measure(kit, own, sizes, coeff)
    at = {own: p}
    for temp in (CALIBRATE_AT, RUN_AT):
        if temp not in at:
            at[temp] = measure(kit, temp, sizes, coeff, full=False)
    for extra in (CALIBRATE_AT, RUN_AT):
        if math.isnan(at[extra].vos_latch_v):
            at[extra].vos_latch_v, at[extra].latch_step_v = latch_trip(kit, extra)
    worst, _, _ = drift(at[CALIBRATE_AT], at[RUN_AT])
    blocks = time.monotonic() - start
    deck_cpu = [f"cpu_{name}_s = {seconds:.4g}" for name, seconds in sorted(kit.cpu.items())]
    predicted = {code: float(code_offset(p, code)) for code in CODES}
    header = [f"* model at {corner}: {setup.process}, {setup.vdd:g} V, {own:g} C; block benches at "
              + ", ".join(f"{temp:g} C" for temp in sorted(at))]
    model_lines = parameter_lines(p)
    for temp, name in ((CALIBRATE_AT, "t27"), (RUN_AT, "t105")):
        model_lines += [f"lsb_{name}_mv = {at[temp].lsb_v * 1e3:.5g}", f"gain_{name} = {at[temp].gain:.5g}",
                        f"gain_strobe_{name} = {at[temp].gain_strobe:.5g}", f"d_eq_{name}_mv = {at[temp].d_eq_v * 1e3:.5g}",
                        f"sigma_raw_{name}_mv = {math.sqrt(sum(v ** 2 for v in at[temp].sigmas().values())) * 1e3:.4g}"]

    def body(searcher):
        column_start = time.monotonic()
        tran, lines, _ = column_lines(searcher, setup, predicted)
        err = worst_error(predicted, tran)
        out = header + model_lines + deck_cpu + lines
        for code in CODES:
            out += [f"vos_model_c{tag(code)}_mv = {predicted[code] * 1e3:.5g}", f"vos_tran_c{tag(code)}_mv = {tran[code] * 1e3:.5g}"]
        out += [f"err_mv = {err * 1e3:.4g}", f"drift_mv = {worst * 1e3:.4g}", f"drift_samples = {DRIFT_N}",
                f"t_blocks_s = {blocks:.4g}", f"t_column_s = {time.monotonic() - column_start:.4g}"]
        return out

    code = trim.run_bench(setup, body, trim.RELTOL["lsb"])
    print(f"t_total_s = {time.monotonic() - start:.4g}")
    print(f"cpu_total_s = {cpu_seconds():.4g}")
    return code


def carry_dnl(currents):
    """DR5's carry DNL of the weights that the model takes from the DAC bench's 63 code currents: the step
    15 -> 16 from the weights, (W_4^+ - sum_k<4 W_k^+) / lsb - 1, and -15 -> -16, (sum_k<4 W_k^- - W_4^-)
    / lsb - 1, lsb = (I(31) - I(-31)) / 62; (positive side, negative side, the larger magnitude)."""
    currents = np.asarray(currents, float)
    if currents.shape != (63,) or not np.all(np.isfinite(currents)):
        raise ModelError("the DAC bench's currents are not 63 finite values")
    lsb = (currents[62] - currents[0]) / 62.0
    if not lsb > 0:
        raise ModelError(f"the DAC's current does not rise from code -31 to +31 (lsb {lsb:g}): swapped sign?")
    w_pos = np.array([currents[31 + 2 ** k] - currents[31] for k in range(5)])
    w_neg = np.array([currents[31 - 2 ** k] - currents[31] for k in range(5)])
    positive = (w_pos[4] - w_pos[:4].sum()) / lsb - 1.0
    negative = (w_neg[:4].sum() - w_neg[4]) / lsb - 1.0
    return positive, negative, max(abs(positive), abs(negative))


def dac_bench(setup, corner):
    """The DAC weights' bench: benches/dac.sp at the corner (one run; a run that fails is run again with
    the bench's retry, as kamsa/dacstep.py does), the model's bit weights and their carry DNL (DR5)."""
    kit = Kit(setup, corner)
    temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_DIR") else spice.corner(corner)["temp"]
    try:
        found = kit.run("dac.sp", temp)
    except ModelError as error:
        print(f"* dac.sp failed ({str(error)[:200]}); run again with retry = 1")
        found = kit.run("dac.sp", temp, [("retry", 1)])
    currents = dacstep.currents(found)
    positive, negative, worst = carry_dnl(currents)
    lsb = (currents[62] - currents[0]) / 62.0
    for k in range(5):
        print(f"bit{k}_pos_lsb = {(currents[31 + 2 ** k] - currents[31]) / lsb:.5g}")
        print(f"bit{k}_neg_lsb = {(currents[31] - currents[31 - 2 ** k]) / lsb:.5g}")
    print(f"lsb_na = {lsb:.5g}")
    print(f"carry_dnl_p_lsb = {positive:.5g}")
    print(f"carry_dnl_m_lsb = {negative:.5g}")
    print(f"carry_dnl_lsb = {worst:.5g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model bench (bench) and the DAC weights' bench (dac)")
    parser.add_argument("what", choices=("bench", "dac"))
    parser.add_argument("--corner", default="tt", help="outside sign-off: the corner")
    parser.add_argument("--seed", type=int, help="outside sign-off, dac only: a mismatch sample")
    parser.add_argument("--out", help="outside sign-off: the run folder")
    args = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_DIR"):
            setup, corner = trim.Setup.from_signoff(), os.environ.get("SIGNOFF_CORNER", "tt")
        else:
            if args.seed and args.what == "bench":
                raise ModelError("the model bench runs at no mismatch sample")
            folder = args.out or spice.ROOT / "build" / "sim" / (f"model-{args.what}-{args.corner}" + (f"-s{args.seed}" if args.seed else ""))
            setup, corner = trim.Setup.standalone(args.corner, args.seed, folder), args.corner
        return bench(setup, corner) if args.what == "bench" else dac_bench(setup, corner)
    except (trim.BenchError, spice.SimError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
