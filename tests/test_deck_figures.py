"""The figures that the path and headroom decks compute in ngspice itself (idd_ua; the pair's and the
tail's VSD), run on small circuits of known answer with the decks' own measurement lines."""

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def ngspice(tmp_path, text):
    (tmp_path / "t.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in out, out[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", out)}


def test_idd_sign_and_scale(tmp_path):
    # the path deck's own lines: 12 uA into the column's VDD pin and 1 uA into IBIAS give idd_ua = 13
    # (a swapped ammeter would give -11 or -13, a lost 1e6 a value near 1.3e-5)
    deck = (BENCHES / "path.sp").read_text()
    lines = [line for line in deck.split("\n") if re.match(r"^(meas tran i_(col|bias)|let idd_ua)", line)]
    assert len(lines) == 3
    text = "\n".join(["idd", "VSUP vdd 0 1.2", "VICOL vdd vdd_col 0", "RCOL vdd_col 0 100k",
                      "VB ibias_m 0 1", "VIBIAS ibias_m ibias 0", "RB ibias 0 1Meg", ".control", "tran 10n 8.05u",
                      *lines, "print idd_ua", ".endc", ".end", ""])
    assert ngspice(tmp_path, text)["idd_ua"] == pytest.approx(13.0, rel=1e-6)


def test_headroom_takes_the_smaller_side_in_either_order(tmp_path):
    # the headroom deck's own control block on nodes of known voltage: at CM 0 FN lies above FP, at 0.35 V
    # FP above FN; the pair's VSD is the source minus the higher folding node in both
    deck = (BENCHES / "headroom.sp").read_text()
    control = re.search(r"(?s)\.control\n(.*?)\.endc", deck)[1]
    text = "\n".join(["headroom", ".param cm=0", "VDD vdd 0 1.2",
                      "VS xcol.xpa.s 0 {0.5 + cm}", "VP xcol.fp 0 {0.2 + cm}", "VN xcol.fn 0 {0.3 - cm / 7}",
                      ".control", control, ".endc", ".end", ""])
    found = ngspice(tmp_path, text)
    assert found["pair_vsd_mv"] == pytest.approx(200.0)            # CM 0: 0.5 - max(0.2, 0.3)
    assert found["pair_vsd_cm350_mv"] == pytest.approx(300.0)      # CM 0.35: 0.85 - max(0.55, 0.25)
    assert found["tail_vsd_mv"] == pytest.approx(350.0)            # CM 0.35: 1.2 - 0.85
    assert found["tail_vsd_cm0_mv"] == pytest.approx(700.0)
