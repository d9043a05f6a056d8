"""The FSM's Verilator library for d_cosim: its build (`make cosim`) and benches/cosim_smoke.sp.

The smoke deck drives a known decision pattern and must read back the known code (trim_s = 1,
trim_m = 10110, code -22) bit by bit, cal falling on strobe 71 and done rising on strobe 72, the
reset state before any clock edge and after a second reset. A missing library must fail the run,
and a second build in another folder with an empty HOME must give the same bytes.
"""

import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kamsa import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "kamsa_cal_cosim.so"
LIBRARY_IN_DECK = "$ROOT/build/cosim/kamsa_cal_cosim.so"

# Known answers of the smoke deck's pattern (see its header).
EXPECTED = {
    "cal_t0": 1, "cal_rst": 1, "th_mid": 1, "cal_mid": 1, "cal_strobe": 71, "done_strobe": 72,
    "trim_s": 1, "trim_h": 0, "trim_m": 22, "tm4": 1, "tm3": 0, "tm2": 1, "tm1": 1, "tm0": 0,
    "sat": 0, "code": -22, "cal_end": 0, "done_end": 1, "cal_rst2": 1, "done_rst2": 0, "trim_m_rst2": 0,
}
# done at the buffer output after the strobe's falling edge: d_cosim's delay is set to 0.2 ns in the
# deck (its default, 1 ns, would read about 1.2 ns), plus about 0.2 ns of bridge and buffer.
LAG_NS = (0.25, 0.8)


def make(*args, env=None):
    """make in the project's root; a calling make's flags (MAKEFLAGS) are not passed on."""
    if shutil.which("make") is None:
        pytest.fail("make is not installed: the library cannot be built")
    if env is None:
        env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-C", str(ROOT), *args], capture_output=True, text=True, timeout=900, env=env)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@pytest.fixture(scope="module")
def library():
    done = make("cosim")
    assert done.returncode == 0, f"make cosim failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    assert LIBRARY.is_file(), f"make cosim made no {LIBRARY}"
    return LIBRARY


@pytest.fixture(scope="module")
def smoke(library, tmp_path_factory):
    out = tmp_path_factory.mktemp("cosim_smoke")
    text = spice.run(DECK, spice.corner("tt"), out)
    return {name: values[-1] for name, values in spice.figures(text).items()}


def test_build_is_up_to_date_after_make(library):
    assert make("-q", "cosim").returncode == 0, "make cosim would rebuild an up-to-date library"


def test_fresh_build_gives_the_same_library(library, tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    env = {"PATH": os.environ["PATH"], "HOME": str(home), "PDK_ROOT": os.environ["PDK_ROOT"]}
    done = make("cosim", f"BUILD={tmp_path / 'build'}", env=env)
    assert done.returncode == 0, f"fresh make cosim failed:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    fresh = tmp_path / "build" / "cosim" / "kamsa_cal_cosim.so"
    assert digest(fresh) == digest(library), "a fresh build gave other bytes"
    assert not any(home.iterdir()), "the build wrote into HOME"


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_smoke_known_figure(smoke, name):
    assert name in smoke, f"the smoke deck printed no {name}"
    assert smoke[name] == EXPECTED[name], f"{name} = {smoke[name]:g}, expected {EXPECTED[name]}"


def test_smoke_done_lag(smoke):
    assert "done_lag_ns" in smoke, "the smoke deck printed no done_lag_ns"
    assert LAG_NS[0] < smoke["done_lag_ns"] < LAG_NS[1], f"done_lag_ns = {smoke['done_lag_ns']:g}"


def test_smoke_fails_without_library(library, tmp_path):
    text = DECK.read_text()
    assert LIBRARY_IN_DECK in text, "the smoke deck no longer names the library where this test expects"
    deck = tmp_path / "cosim_missing.sp"
    deck.write_text(text.replace(LIBRARY_IN_DECK, str(tmp_path / "missing" / "kamsa_cal_cosim.so")))
    with pytest.raises(spice.SimError):
        spice.run(deck, spice.corner("tt"), tmp_path / "run")
