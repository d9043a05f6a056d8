"""The noise bench's measurement on a circuit of known noise, and the kit's resistors' noise in .noise.

1. The measurement section of benches/noise.sp (its .control block, unchanged) runs on a stand-in column
   of ideal elements: a noiseless differential gain of 12 from the bitlines to two outputs, each through
   100 kOhm onto 1 pF. Each output's noise integrates to kT/C, so v(outp, outn) carries sqrt(2 kT/C)
   = 91.0 uV rms at 27 C, and the input-referred figure is that over 12: 7.58 uV. A factor of 2 in the
   gain or in the integral, or the gain taken at the wrong node, misses it.
2. The kit's poly resistors (rppd, rhigh, rsil) make thermal noise in .noise: a kit resistor of R onto a
   capacitor gives 4kTR at low frequency (R from the operating point), within 10 %.
"""

import math
import re
import subprocess

import pytest

from kamsa import spice

K, T27 = 1.380649e-23, 300.15


def ngspice(folder, text, expected):
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(folder)})
    return spice.check_log(done.stdout + done.stderr, expected, done.returncode, "ngspice")


def control_section():
    text = (spice.ROOT / "benches" / "noise.sp").read_text()
    found = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$", text)
    assert len(found) == 1, "benches/noise.sp must hold one .control block"
    return found[0]


STANDIN = """\
* a stand-in column of ideal elements: gain 12 from (bl - blr), each output through 100 kOhm onto 1 pF
.subckt kamsa_col VDD VSS IBIAS BL BLREF VCAL STROBE CAL TS TH TM0 TM1 TM2 TM3 TM4 DOUT DOUTB
EP op VSS BL BLREF 6
EN on VSS BLREF BL 6
ROP op outp 100k
COP outp VSS 1p
RON on outn 100k
CON outn VSS 1p
.ends kamsa_col
VBLS bl 0 DC 0.15 AC 0.5
VBLRS blr 0 DC 0.15 AC -0.5
XCOL 0 0 0 bl blr 0 0 0 0 0 0 0 0 0 0 0 0 kamsa_col
"""


def test_noise_measurement_known_answer(tmp_path):
    text = "noise measurement on a known circuit\n.temp 27\n" + STANDIN + control_section() + "\n.end\n"
    found = ngspice(tmp_path, text, ["vn_rms_mv", "vout_rms_mv", "gain_dd"])
    vout = math.sqrt(2 * K * T27 / 1e-12) * 1e3
    assert found["gain_dd"][-1] == pytest.approx(12, rel=1e-3)
    assert found["vout_rms_mv"][-1] == pytest.approx(vout, rel=0.03)
    assert found["vn_rms_mv"][-1] == pytest.approx(vout / 12, rel=0.03)


@pytest.mark.parametrize("device, length", [("rppd", "17.7u"), ("rhigh", "5u"), ("rsil", "20u")])
def test_kit_resistors_make_thermal_noise(tmp_path, device, length):
    where = spice.corner("tt")
    text = (f"{device} thermal noise in .noise\n{spice.header(where)}"
            f"VS in 0 DC 0.1 AC 1\nXR in out 0 {device} w=0.5u l={length}\nCL out 0 1p\nRDC out 0 1g\n"
            ".control\nop\nlet r_ohm = (v(in) - v(out)) / (-i(vs))\nprint r_ohm\n"
            "noise v(out) vs lin 3 1k 3k\nsetplot noise1\nlet sd = onoise_spectrum[0]\nprint sd\n.endc\n.end\n")
    found = ngspice(tmp_path, text, ["r_ohm", "sd"])
    resistance = found["r_ohm"][-1]
    assert 100 < resistance < 1e6
    assert found["sd"][-1] == pytest.approx(math.sqrt(4 * K * T27 * resistance), rel=0.1)
