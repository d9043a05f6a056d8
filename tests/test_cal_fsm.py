"""The calibration FSM's bench around the column model (benches/logic/tb_kamsa_cal_model.sv, run by
kamsa/logic.py) under Icarus.

The bench must print "failures = 0" and "unknowns = 0" on every parameter set. The readers of its
summary, its coverage line and its parameter files fail on a missing or garbled input, a missing tool
fails (never a skip), and the bench is shown to catch slips of the FSM: each mutant below is a copy of
rtl/kamsa_cal.sv with one deliberate slip, and the bench must report it. The model's own weights and
noise are held to known answers.
"""

import shutil
import subprocess

import pytest

from kamsa import logic

RTL = logic.RTL


def test_summary_reads_known_counts():
    assert logic.summary("x\nfailures = 3\nunknowns = 0\n") == {"failures": 3, "unknowns": 0}
    assert logic.summary("unknowns = 12\nfailures = 0\n") == {"failures": 0, "unknowns": 12}


@pytest.mark.parametrize("text", ["", "failures = 0\n", "unknowns = 0\n", "failures = 0\nunknowns = x\n",
                                  "failures = -1\nunknowns = 0\n", "failures = 0\nfailures = 0\nunknowns = 0\n",
                                  "failures = 0.5\nunknowns = 0\n"])
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.summary(text)


COVERAGE = ("coverage [s]: 345 calibrations, 42 saturated, 13 repeated searches, 100 wrong decisions, "
            "21 wrong majorities, noise 0.2992 LSB rms over 47292 draws\n")


def test_coverage_reads_known_counts():
    assert logic.coverage("x\n" + COVERAGE) == {"calibrations": 345, "saturated": 42, "reruns": 13,
                                                "wrong_decisions": 100, "wrong_majorities": 21,
                                                "noise_rms": 0.2992, "draws": 47292}


@pytest.mark.parametrize("text", ["", COVERAGE * 2, COVERAGE.replace("42", "x"), COVERAGE.split(", noise")[0]])
def test_coverage_rejects_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.coverage(text)


GOOD = "# a set\nw_k = 1 2 4 8 16.25\nw_h = 0.5\nsigma_n = 0.3  # LSB\nseed = 7\n"


def test_parameters_read_known_values(tmp_path):
    (tmp_path / "p.txt").write_text(GOOD)
    found = logic.parameters(tmp_path / "p.txt")
    assert found == {"w_k": [1, 2, 4, 8, 16.25], "w_h": 0.5, "sigma_n": 0.3, "seed": 7}
    assert logic.plusargs("p", found) == ["+set=p", "+w0=1", "+w1=2", "+w2=4", "+w3=8", "+w4=16.25", "+w_h=0.5",
                                          "+sigma_n=0.3", "+seed=7"]


@pytest.mark.parametrize("text", ["", GOOD.replace("seed = 7\n", ""), GOOD + "seed = 8\n", GOOD + "sigma = 1\n",
                                  GOOD.replace("16.25", "16.25 32"), GOOD.replace("0.3", "x"),
                                  GOOD.replace("0.3", "-0.3"), GOOD.replace("w_h = 0.5", "w_h = 0"),
                                  GOOD.replace("1 2", "-1 2"), GOOD.replace("seed = 7", "seed = 7.5"),
                                  GOOD.replace("w_h = 0.5", "w_h 0.5"), GOOD.replace("w_h = 0.5", "w_h = 0.5 0.5")])
def test_parameters_reject_missing_or_garbled(tmp_path, text):
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(logic.LogicError):
        logic.parameters(tmp_path / "p.txt")


def test_parameters_missing_file(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.parameters(tmp_path / "none.txt")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError):
        logic.tool("iverilog")


# --- the FSM on every parameter set ------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return logic.bench(RTL, tmp_path_factory.mktemp("logic"))


@pytest.mark.parametrize("name", logic.SETS)
def test_fsm_bench_passes(results, name):
    counts, seen, log = results[name]
    assert counts == {"failures": 0, "unknowns": 0}, log[-3000:]
    assert "FAIL" not in log and "UNKNOWN" not in log
    # the cases reach what they are for: saturation, the repeated search (DR1), wrong majorities
    assert seen["saturated"] >= 20 and seen["reruns"] >= 13 and seen["wrong_majorities"] >= 21, seen


@pytest.mark.parametrize("name,sigma", [("logic_nominal", 0.0), ("logic_noise_0p3", 0.3), ("logic_noise_1", 1.0)])
def test_model_noise_has_its_sigma(results, name, sigma):
    """The noise drawn has the set's sigma (within 3 % over some 47,000 draws), and near the trip points
    it turns majorities: more of them at 1 LSB than at 0.3 LSB."""
    seen = results[name][1]
    assert seen["draws"] > 40000
    assert seen["noise_rms"] == pytest.approx(sigma, rel=0.03, abs=1e-4)
    if sigma > 0:
        assert seen["wrong_majorities"] > 21 + 50
    assert results["logic_noise_1"][1]["wrong_majorities"] > 1.5 * results["logic_noise_0p3"][1]["wrong_majorities"]


def test_noise_is_seeded(results, tmp_path):
    """The same seed gives the same run, to the line."""
    vvp = logic.compile_bench(RTL, tmp_path)
    assert logic.run_set(vvp, "logic_noise_1") == results["logic_noise_1"][2]


# The code that each set's weights give, by hand from the decision rule (offset, LSB: code): bit 4's
# own weight moves the 15 -> 16 carry, and the half unit rounds.
KNOWN = {
    "logic_nominal": {"offset +15.3": -15, "offset +15.6": -16, "offset -15.6": 16, "offset +7.4": -7},
    "logic_carry_long": {"offset +15.3": -15, "offset +15.6": -15, "offset -15.6": 15, "offset +7.4": -7},
    "logic_carry_short": {"offset +15.3": -16, "offset +15.6": -16, "offset -15.6": 16, "offset +7.4": -7},
}


@pytest.mark.parametrize("name", KNOWN)
def test_model_weights_give_known_codes(tmp_path, name):
    vvp = logic.compile_bench(RTL, tmp_path)
    found = logic.calibrations(logic.run_set(vvp, name, extra=["+trace"]))
    for case, code in KNOWN[name].items():
        assert found[case][1] == code, (name, case, found[case])


def test_missing_plusarg_stops_the_bench(tmp_path):
    vvp = logic.compile_bench(RTL, tmp_path)
    done = subprocess.run([logic.tool("vvp"), "-n", str(vvp), "+set=x", "+w0=1"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0 and "failures =" not in done.stdout


def test_fsm_lints_clean(tmp_path):
    """Verilator's lint with every warning on: no latch, no width slip, no unused signal."""
    done = subprocess.run([logic.tool("verilator"), "--lint-only", "-Wall", "--Mdir", str(tmp_path), str(RTL)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


# One slip each: (name, text in rtl/kamsa_cal.sv, replacement).
MUTANTS = [
    ("sign swapped", "trim_s <= maj;", "trim_s <= ~maj;"),
    ("wait one strobe short", "WAIT = 6'd48", "WAIT = 6'd47"),
    ("no settling strobe", "mask   <= mask >> 1;\n                state  <= S_SETTLE;",
     "mask   <= mask >> 1;\n                state  <= S_VOTE;"),
    ("one vote, no majority", "assign maj = (votes[1] & votes[0]) | ((votes[1] | votes[0]) & dec);",
     "assign maj = dec;"),
    ("no re-vote at magnitude 0", "kept == 5'd0 && !rerun", "1'b0 && !rerun"),
    ("sat on any magnitude", "sat   <= &trim_m;", "sat   <= |trim_m;"),
    ("trim_h left on", "trim_h <= 1'b0;\n                cal_n  <= 1'b1;", "cal_n  <= 1'b1;"),
    ("trim_s not reset", "      trim_s   <= 1'b0;\n      trim_h   <= 1'b0;\n", "      trim_h   <= 1'b0;\n"),
    ("synchronous reset", "always_ff @(negedge clk or negedge rst_n)", "always_ff @(negedge clk)"),
    ("rising edge", "always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"),
]

# Slips that leave an output unknown after reset: the count of unknowns must see them.
UNKNOWN_MUTANTS = ("trim_s not reset", "synchronous reset")


@pytest.mark.parametrize("name,old,new", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_bench_catches_slip(tmp_path, name, old, new):
    source = RTL.read_text()
    assert old in source, f"mutant '{name}' no longer applies to {RTL.name}"
    mutant = tmp_path / "kamsa_cal.sv"
    mutant.write_text("// Deliberate test slip: " + name + "\n" + source.replace(old, new, 1))
    counts = logic.bench(mutant, tmp_path, sets=("logic_nominal",))["logic_nominal"][0]
    assert counts["failures"] + counts["unknowns"] > 0, f"the bench missed the slip '{name}'"
    if name in UNKNOWN_MUTANTS:
        assert counts["unknowns"] > 0, f"the reset test missed the unknown output of '{name}'"


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "kamsa_cal.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError):
        logic.bench(broken, tmp_path)


def test_command_exits_nonzero_without_its_inputs(tmp_path, capsys):
    assert logic.main(["--out", str(tmp_path), "--sets", "logic_none"]) == 1
    assert "failures =" not in capsys.readouterr().out
