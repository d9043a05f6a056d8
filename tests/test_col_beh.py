"""The column's behavioural model (rtl/kamsa_col_beh.sv) in Icarus, through tests/tb_kamsa_col_beh.sv.

Known answers of the model itself (the trim code that an offset gives, saturation, DOUT's timing, the
48 ns input setup, inputs out of range), then the model against the transistor path: the path bench's
own stimulus (benches/gen_stim.py, as steps) must give the reads of a recorded path run
(tests/cases/path_record_tt.txt, written by tests/cases/make_path_record.py from one run), DONE on the
same strobe, and a DOUT window that holds the path's decision times.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kamsa import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import gen_stim  # noqa: E402

BENCH = ROOT / "tests" / "tb_kamsa_col_beh.sv"
SOURCES = [BENCH, ROOT / "rtl" / "kamsa_col_beh.sv", ROOT / "rtl" / "kamsa_cal.sv"]
RECORD = CASES / "path_record_tt.txt"
EDGES = 196                  # the path bench's strobes
RELEASE_NS = 900.0           # RST_N's source rises at 0.9 us (benches/path.sp)
LSB_MV = 0.25                # the model's default trim step (27 C)
T_HOLD_NS, T_DEC_NS = 0.5, 3.0


def write_stimulus(path, rows):
    """rows: (t in s, BL, BLREF), as gen_stim.steps gives them."""
    Path(path).write_text("".join(f"{t * 1e9:.3f} {bl:.6g} {blref:.6g}\n" for t, bl, blref in rows))


def run_model(folder, rows, vos_mv=0.0, vcal=0.15, edges=EDGES, release_ns=RELEASE_NS):
    """The model's log on a stimulus, parsed: {'edges': [...], 'done_strobe': N, ...}."""
    folder = Path(folder)
    stim = folder / "stim.txt"
    write_stimulus(stim, rows)
    out = folder / "beh.vvp"
    done = subprocess.run([logic.tool("iverilog"), "-g2012", f"-DVOS_MV={vos_mv!r}", "-o", str(out)]
                          + [str(source) for source in SOURCES], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([logic.tool("vvp"), "-n", str(out), f"+stim={stim}", f"+edges={edges}",
                           f"+release={release_ns}", f"+vcal={vcal}"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return parse(done.stdout)


EDGE_LINE = re.compile(r"^edge (\d+) (\d+\.\d+): dout ([01xz]) ([01xz]) ([01xz]) ([01xz]) ([01xz]) "
                       r"changed (-?\d+\.\d+) cal ([01xz])$")


def parse(text):
    found = {"edges": []}
    for line in text.splitlines():
        match = EDGE_LINE.match(line)
        if match:
            k, t, prior, a, b, c, d, changed, cal = match.groups()
            found["edges"].append({"k": int(k), "t": float(t), "prior": prior, "at0.4": a, "at2.9": b, "at3.001": c,
                                   "at49": d, "changed": float(changed), "cal": cal})
        elif line.split(" ")[0] in ("done_strobe", "cal_strobe", "code", "sat"):
            name, value = line.split(" ")
            found[name] = int(value) if re.fullmatch(r"-?\d+", value) else value
        elif line.startswith("code_bits "):
            found["code_bits"] = line.split(" ", 1)[1]
    assert "end" in text.splitlines(), "the model's bench did not finish"
    return found


def path_rows():
    return gen_stim.steps("path")


def after_done(found):
    """The edges whose reads count: from the first rising edge after DONE's rise (done_strobe falling
    edges after the release; edge k's falling edge is 25 ns after it)."""
    first_fall = min(e["k"] for e in found["edges"] if e["t"] + 25.0 > RELEASE_NS)
    return [e for e in found["edges"] if e["k"] > first_fall + found["done_strobe"] - 1]


# --- known answers of the model -----------------------------------------------------------------

@pytest.fixture(scope="module")
def path_run(tmp_path_factory):
    return run_model(tmp_path_factory.mktemp("beh"), path_rows(), vos_mv=0.6)


def test_offset_gives_its_code_and_the_reads_are_right(path_run):
    # 0.6 mV is 2.4 LSB: the trim opposes it with code -2, done one strobe after cal (72 strobes)
    assert (path_run["code"], path_run["sat"], path_run["done_strobe"], path_run["cal_strobe"]) == (-2, 0, 72, 71)
    reads = after_done(path_run)
    assert len(reads) >= 40
    level = {round(t * 1e9, 3): bl > blref for t, bl, blref in path_rows()}
    for read in reads:
        set_at = max(t for t in level if t <= read["t"])
        assert read["at49"] == ("1" if level[set_at] else "0"), read


def test_dout_timing_window(path_run):
    """Old value until 0.5 ns, X while it changes, the new one from 3 ns; a read of the same sign holds."""
    reads = after_done(path_run)
    toggles = [r for r in reads if r["prior"] != r["at49"]]
    holds = [r for r in reads if r["prior"] == r["at49"]]
    assert len(toggles) > 10 and len(holds) > 5
    for read in toggles:
        assert (read["at0.4"], read["at2.9"], read["at3.001"]) == (read["prior"], "x", read["at49"])
        assert read["changed"] == pytest.approx(T_DEC_NS, abs=1e-3)
    for read in holds:
        assert read["at0.4"] == read["at2.9"] == read["at3.001"] == read["at49"] and read["changed"] < 0


def test_switch_over_read_is_unknown(path_run):
    """cal falls 25 ns before the next rising edge: that read's input has not held 48 ns."""
    edges = path_run["edges"]
    switch = [e for e in edges if e["cal"] == "0"][0]
    assert switch["at49"] == "x" and edges[switch["k"] - 1]["cal"] == "1"


@pytest.mark.parametrize("vos_mv,code,sat,done", [(0.0, 0, 0, 75), (-0.6, 2, 0, 72), (-3.9, 16, 0, 72),
                                                   (10.0, -31, 1, 72), (-10.0, 31, 1, 72)])
def test_known_codes(tmp_path, vos_mv, code, sat, done):
    found = run_model(tmp_path, path_rows(), vos_mv=vos_mv)
    assert (found["code"], found["sat"], found["done_strobe"]) == (code, sat, done)


def test_offset_beyond_the_range_reads_wrong(tmp_path):
    """20 mV leaves 12.25 mV after code -31: every -3 mV read gives 1, and so does every +-50 mV read of the
    recovery section (-50 + 12.25 < 0 only for the reads below -12.25 mV: those read 0)."""
    found = run_model(tmp_path, path_rows(), vos_mv=20.0)
    assert found["sat"] == 1
    rows = path_rows()
    difference = {round(t * 1e9, 3): bl - blref for t, bl, blref in rows}
    seen = set()
    for read in after_done(found):
        set_at = max(t for t in difference if t <= read["t"])
        expected = "1" if difference[set_at] * 1e3 + 12.25 > 0 else "0"
        assert read["at49"] == expected, read
        seen.add((round(difference[set_at] * 1e3), read["at49"]))
    assert (-3, "1") in seen and (-50, "0") in seen and (-350, "0") in seen


def late_rows(before_ns):
    """The path's stimulus, then from edge 120 on (after DONE) a +3 mV difference set `before_ns` ahead of
    edge 130 alone; before it -3 mV."""
    rows = [row for row in path_rows() if row[0] < (10 + 119 * 50 + 10) * 1e-9]
    rows.append(((10 + 119 * 50 + 10) * 1e-9, 0.1, 0.103))
    rows.append(((10 + 130 * 50 - before_ns) * 1e-9, 0.103, 0.1))
    return rows


@pytest.mark.parametrize("before_ns,expected", [(48.0, "1"), (47.9, "x"), (30.0, "x"), (60.0, "1")])
def test_input_setup_of_48_ns(tmp_path, before_ns, expected):
    found = run_model(tmp_path, late_rows(before_ns))
    assert found["edges"][130]["at49"] == expected
    assert found["edges"][131]["at49"] == "1"          # the strobe after it reads the held difference


def test_inputs_out_of_range_are_unknown(tmp_path):
    rows = [row for row in path_rows() if row[0] < 6.5e-6] + [(6.5e-6, 0.4, 0.397)]    # BL above 0.35 V
    found = run_model(tmp_path, rows)
    assert {e["at49"] for e in found["edges"] if e["t"] > 6.6e3} == {"x"}
    found = run_model(tmp_path, path_rows(), vcal=0.5)                                 # VCAL out of range
    assert "x" in found["code_bits"]


def test_stopped_strobe_and_no_release(tmp_path):
    found = run_model(tmp_path, path_rows(), edges=60)                                 # 60 strobes: no done
    assert found["done_strobe"] == -1 and found["cal_strobe"] == -1
    found = run_model(tmp_path, path_rows(), release_ns=1e6)                           # RST_N held low
    assert found["done_strobe"] == -1 and found["code"] == 0


# --- the model against the transistor path --------------------------------------------------------

def read_record(path):
    """{'release_ns', 'done_strobe', 't_cal_us', 'code', 'sat', 'trim_s', 't_dec_ns', 't_dec_min_ns', 'reads'}."""
    found, reads = {}, []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "read" and len(words) == 5:
            reads.append((float(words[1]), words[2] == "1", words[3] == "1", float(words[4])))
        elif len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
        else:
            raise ValueError(f"{path}: garbled line: {line}")
    names = ("release_ns", "done_strobe", "t_cal_us", "code", "sat", "trim_s", "t_dec_ns", "t_dec_min_ns")
    if any(name not in found for name in names) or not reads:
        raise ValueError(f"{path}: incomplete record")
    found["reads"] = reads
    return found


def test_record_reader_rejects_garbled(tmp_path):
    text = RECORD.read_text()
    (tmp_path / "r.txt").write_text(text.replace("done_strobe = ", "done_strobe "))
    with pytest.raises(ValueError):
        read_record(tmp_path / "r.txt")
    (tmp_path / "r.txt").write_text("\n".join(line for line in text.splitlines() if not line.startswith("read")))
    with pytest.raises(ValueError):
        read_record(tmp_path / "r.txt")


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    record = read_record(RECORD)
    # The model's offset is one that its trim cancels with the run's code: a sample whose calibration ends
    # where the path's did (the path bench does not give its raw offset). At code 0, a quarter LSB on the
    # side that the path's sign votes took (trim_s = 1: a positive offset).
    vos_mv = -record["code"] * LSB_MV if record["code"] else (LSB_MV if record["trim_s"] else -LSB_MV) / 4
    return record, run_model(tmp_path_factory.mktemp("cmp"), path_rows(), vos_mv=vos_mv,
                             release_ns=round(record["release_ns"], 3))


def test_same_code_and_done_strobe_as_the_path(compared):
    record, model = compared
    assert (model["code"], model["sat"]) == (record["code"], record["sat"])
    assert model["code_bits"][0] == str(int(record["trim_s"]))
    assert model["done_strobe"] == record["done_strobe"]


def test_same_reads_as_the_path(compared):
    record, model = compared
    assert len(record["reads"]) >= 40
    for edge_ns, expected, level, delay in record["reads"]:
        read = min(model["edges"], key=lambda e: abs(e["t"] - edge_ns))
        assert abs(read["t"] - edge_ns) < 2.0, (edge_ns, read)            # the same strobe
        assert read["at49"] == ("1" if level else "0"), (edge_ns, level, read)
        # a read that moved DOUT on the transistors moves it in the model, and one that held holds; the
        # first read after DONE follows the switch-over's read, which the model gives as X
        if read["prior"] != "x":
            assert (read["changed"] > 0) == (not math.isnan(delay)), (edge_ns, delay, read)


def test_path_decision_times_lie_in_the_models_window(compared):
    """Where the model shows DOUT (before T_HOLD_NS: the old value; from T_DEC_NS: the new one), the
    transistor path shows the same value."""
    record, _ = compared
    assert T_HOLD_NS <= record["t_dec_min_ns"] and record["t_dec_ns"] <= T_DEC_NS, record


def test_calibration_time_as_the_path(compared):
    """DONE on the same falling edge: the calibration times differ by the pins' own delays (under 1 ns)."""
    record, model = compared
    first = min(e["k"] for e in model["edges"] if e["t"] + 25.0 > record["release_ns"])
    done_ns = model["edges"][first + model["done_strobe"] - 1]["t"] + 25.0
    assert (done_ns - round(record["release_ns"], 3)) / 1e3 == pytest.approx(record["t_cal_us"], abs=1e-3)
