"""kamsa.spice.check_log: the project's own check of an ngspice log.

Each case runs ngspice 45 on a small deck written to make one fault, and checks that the log is refused
with the right kind; a clean deck passes and gives its figure. A missing ngspice is a failure, not a skip.
"""
import shutil
import subprocess

import pytest

from kamsa import spice

CLEAN = """clean
V1 a 0 1
R1 a 0 1k
.control
op
let i = -i(V1)
echo "ir = $&i"
.endc
.end
"""

# name: (deck, the kind of fault that check_log must name)
FAULTY = {
    "undefined_parameter": ("und\nV1 a 0 {foo}\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "undefined"),
    "unknown_instance_parameter": ("ign\nV1 a 0 1\nR1 a 0 1k bogus=3\n.control\nop\n.endc\n.end\n", "error"),
    "line_ignored": ("ign\nV1 a 0 1\nR1 a 0 1k\nC1 a\n.control\nop\necho \"x = 1\"\n.endc\n.end\n", "ignored"),
    "failed_measure": ("meas\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a 0 1k\n.tran 0.1n 20n\n"
                       ".meas tran y when v(a)=2\n.end\n", "failed measure"),
    "missing_vector": ("vec\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nosuch)\n.endc\n.end\n", "undefined"),
    "unknown_command": ("cmd\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nfrobnicate\n.endc\n.end\n", "error"),
    "unknown_subcircuit": ("sub\nV1 a 0 1\nX1 a 0 nosub\n.control\nop\n.endc\n.end\n", "error"),
}


def ngspice(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr, done.returncode


def test_clean_log_passes_with_its_figure(tmp_path):
    text, code = ngspice(tmp_path, CLEAN)
    found = spice.check_log(text, expected=["ir"], returncode=code)
    assert found["ir"] == [pytest.approx(1e-3)]          # 1 V on 1 kOhm: a factor of 2 or a sign shows


@pytest.mark.parametrize("case", sorted(FAULTY))
def test_fault_is_refused_with_its_kind(tmp_path, case):
    deck, kind = FAULTY[case]
    text, code = ngspice(tmp_path, deck)
    kinds = {found for found, _ in spice.log_faults(text)}
    assert kind in kinds, text
    with pytest.raises(spice.SimError):
        spice.check_log(text, returncode=code)


def test_missing_expected_figure_fails(tmp_path):
    text, code = ngspice(tmp_path, CLEAN)
    with pytest.raises(spice.SimError, match="missing figure: vos_mv"):
        spice.check_log(text, expected=["ir", "vos_mv"], returncode=code)


def test_nan_figure_fails():
    with pytest.raises(spice.SimError, match="nan"):
        spice.check_log("vos_mv = nan\n", expected=["vos_mv"])


def test_nonzero_exit_code_fails():
    with pytest.raises(spice.SimError, match="exit code 1"):
        spice.check_log("vos_mv = 0.1\n", expected=["vos_mv"], returncode=1)


def test_figure_named_error_is_no_fault():
    # a figure whose name holds a rule's word, as benches print them, is not a log fault
    assert spice.log_faults("errors = 0\nerr_mv = 0.2\nfails = 0\n") == []


def test_empty_log_with_expected_figure_fails():
    with pytest.raises(spice.SimError, match="missing figure"):
        spice.check_log("", expected=["t_settle_us"])


def test_the_default_run_folder_names_deck_corner_supply_temperature_and_seed():
    where = {"vdd": 1.08, "temp": -40.0}
    assert spice.default_folder("benches/latch.sp", "slow", where) == "latch-slow-1.08V--40C"
    assert spice.default_folder("benches/latch.sp", "slow", where, 3) == "latch-slow-1.08V--40C-s3"
    folder = spice.ROOT / "build" / "sim" / spice.default_folder("latch.sp", "tt", {"vdd": 1.2, "temp": 27.0})
    assert folder.name == "latch-tt-1.2V-27C"          # a path, joined whole (the seed once added to it)
