"""The calibration FSM's self-checking bench (tests/tb_kamsa_cal.sv) under Icarus.

The bench must print "failures = 0" and "unknowns = 0". The summary reader fails on a missing or
garbled line, a missing tool fails the test (never a skip), and the bench itself is shown to catch
slips of the FSM: each mutant below is a copy of rtl/kamsa_cal.sv with one deliberate slip, and
the bench must report it.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kamsa_cal.sv"
BENCH = ROOT / "tests" / "tb_kamsa_cal.sv"
SUMMARY = ("failures", "unknowns")


def summary(text):
    """{'failures': N, 'unknowns': N} from the bench's log; raises ValueError if either is missing,
    garbled or printed twice."""
    found = {}
    for name in SUMMARY:
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise ValueError(f"the bench printed {len(lines)} '{name} =' lines")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise ValueError(f"garbled line: {name} = {lines[0]}")
        found[name] = int(lines[0])
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: the FSM's bench cannot run")
    return path


def run_bench(rtl, folder):
    """Compile the bench with an FSM source and run it; returns the log."""
    out = Path(folder) / "tb_kamsa_cal.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(out), str(BENCH), str(rtl)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"iverilog failed:\n{done.stdout}{done.stderr}"
    done = subprocess.run([tool("vvp"), "-n", str(out)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"vvp failed:\n{done.stdout}{done.stderr}"
    return done.stdout + done.stderr


# --- the summary reader --------------------------------------------------------------------------

def test_summary_reads_known_counts():
    assert summary("x\nfailures = 3\nunknowns = 0\n") == {"failures": 3, "unknowns": 0}
    assert summary("unknowns = 12\nfailures = 0\n") == {"failures": 0, "unknowns": 12}


@pytest.mark.parametrize("text", ["", "failures = 0\n", "unknowns = 0\n", "failures = 0\nunknowns = x\n",
                                  "failures = -1\nunknowns = 0\n", "failures = 0\nfailures = 0\nunknowns = 0\n",
                                  "failures = 0.5\nunknowns = 0\n"])
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        summary(text)


# --- the FSM -------------------------------------------------------------------------------------

def test_fsm_bench_passes(tmp_path):
    log = run_bench(RTL, tmp_path)
    counts = summary(log)
    assert counts == {"failures": 0, "unknowns": 0}, log[-3000:]
    assert "FAIL" not in log and "UNKNOWN" not in log


def test_fsm_lints_clean(tmp_path):
    """Verilator's lint with every warning on: no latch, no width slip, no unused signal."""
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--Mdir", str(tmp_path), str(RTL)],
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
    counts = summary(run_bench(mutant, tmp_path))
    assert counts["failures"] + counts["unknowns"] > 0, f"the bench missed the slip '{name}'"
    if name in UNKNOWN_MUTANTS:
        assert counts["unknowns"] > 0, f"the reset test missed the unknown output of '{name}'"
