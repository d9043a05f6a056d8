"""The schematic devices carry their junction capacitance.

The circuits give each sg13_lv device w, l and ng only. The kit's device subcircuit then computes the
drain and source areas and perimeters from w and ng (its branch for as = 0), so that the schematic's
simulations include the junctions. This test reads them back from the device that ngspice built, for the
preamplifier's input device size (w = 39 um, l = 1.3 um, ng = 4), off and with 0.6 V on its drain: the
drain area, its perimeter and the drain junction's capacitance at that operating point must be those of
a real junction (area of the order of w/ng x 0.76 um, and at least 1 fF), not zero.
"""

import os
import subprocess

import pytest

from kamsa import spice


@pytest.mark.parametrize("device", ["sg13_lv_pmos", "sg13_lv_nmos"])
def test_schematic_devices_carry_their_junctions(tmp_path, device):
    where = spice.corner("tt")
    spice.spiceinit(tmp_path)
    rail = "vdd" if "pmos" in device else "0"
    inner = f"@n.xm.n{device}"
    text = (f"junctions of {device}\n{spice.header(where)}"
            "VDD vdd 0 1.2\nVMID d 0 0.6\n"
            f"XM d {rail} {rail} {rail} {device} w=39u l=1.3u ng=4\n"
            f".control\nop\nlet ad_um2 = {inner}[ad] * 1e12\nlet pd_um = {inner}[pd] * 1e6\n"
            f"let cjd_ff = {inner}[cjd] * 1e15\nprint ad_um2 pd_um cjd_ff\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    found = spice.check_log(done.stdout + done.stderr, ["ad_um2", "pd_um", "cjd_ff"], done.returncode, "ngspice")
    assert found["ad_um2"][-1] == pytest.approx(39 / 4 * 0.76, rel=0.3)
    assert found["pd_um"][-1] > 39 / 4
    assert found["cjd_ff"][-1] >= 1.0
