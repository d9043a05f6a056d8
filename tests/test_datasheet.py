"""The datasheet's generator (kamsa/datasheet.py): what it computes, what it reads, and what must fail.

The case tree tests/cases/datasheet/ is hand-written (its README); the ripple run's waveform is written
here from a known decision sequence. The FSM replay is held to the RTL itself under Icarus.
"""

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kamsa import datasheet as ds

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parent.parent

# The known search of benches/cosim_smoke.sp: sign 1 1 1, bit 4 kept, bit 3 cleared, bits 2 and 1 kept
# (one wrong vote outvoted), bit 0 cleared: code -22, final code on strobe 71, DONE on strobe 72.
SMOKE = [0] * 48 + [1, 1, 1] + [0, 1, 1, 1] + [0, 0, 0, 0] + [0, 1, 1, 1] + [0, 1, 0, 1] + [0, 0, 0, 0] + [0] * 8


# --- margins and worst picks ------------------------------------------------------------------------

def test_margin_of_each_kind_of_limit():
    assert ds.margin(1.45, most=3.0) == pytest.approx(1.55)        # t_decide
    assert ds.margin(49.4, least=40.0) == pytest.approx(9.4)       # psrr
    assert ds.margin(42.5, most=20.0) == pytest.approx(-22.5)      # outside: negative
    assert ds.margin(12.0, least=10.0, most=20.0) == pytest.approx(2.0)
    assert ds.margin(19.0, least=10.0, most=20.0) == pytest.approx(1.0)
    assert ds.margin(0.3) is None


def test_worst_in_both_orders():
    assert ds.worst_index([50, 40, 60], lower_is_worse=True) == 1
    assert ds.worst_index([60, 40, 50], lower_is_worse=True) == 1
    assert ds.worst_index([1.0, 3.0, 2.0], lower_is_worse=False) == 1
    assert ds.worst_index([2.0, 3.0, 1.0], lower_is_worse=False) == 1
    with pytest.raises(ValueError):
        ds.worst_index([], lower_is_worse=False)


def test_spread_known_answer():
    mean, sigma, largest, point = ds.spread([-2.0, 1.0, 1.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(3.0))      # sample sigma: (4 + 1 + 1) / 2
    assert largest == pytest.approx(2.0)
    assert 1.0 < point <= 2.0


def test_phase_summary_least_margin_and_its_phase():
    found = ds.phase_summary(ds.read_phases(CASE / "ripple_phases"))
    slow, fast = found[("slow", 1.11)], found[("fast", 1.29)]
    assert (slow["high"], slow["high_k"], slow["low"], slow["low_k"]) == (2.469, 1, 2.547, 0)
    assert (fast["high"], fast["high_k"], fast["low"], fast["low_k"]) == (2.293, 2, 2.303, 1)
    assert (slow["runs"], slow["phases"], slow["fails"], slow["codes"]) == (4, 4, 0, [3])


def test_psrr_worst_sample_at_each_common_mode():
    runs = ds.bench_runs(CASE / "results", "offset", "offset")
    table = ds.psrr_table(runs)
    # tt: sample 1 is worst at CM 0, sample 2 at 0.175 and 0.35 V
    assert table["tt"]["0"][:2] == (55.0, "tt_sample_1")
    assert table["tt"]["175"][:2] == (48.0, "tt_sample_2")
    assert table["tt"]["350"][:2] == (50.0, "tt_sample_2")
    assert table["fast"]["0"][:2] == (49.4, "fast_sample_1")
    swapped = {"tt_sample_1": {"psrr_cm0_db": 40.0}, "tt_sample_2": {"psrr_cm0_db": 45.0}}
    assert ds.psrr_table(swapped)["tt"]["0"][:2] == (40.0, "tt_sample_1")


# --- the FSM's replay -------------------------------------------------------------------------------

def test_replay_of_the_known_search():
    trace = ds.replay(SMOKE)
    assert trace[69]["code"] == -23 and trace[69]["cal"] == 1         # strobe 70: bit 0 on trial
    assert trace[70]["code"] == -22 and trace[70]["cal"] == 0 and trace[70]["done"] == 0
    assert trace[71]["done"] == 1 and trace[71]["code"] == -22
    assert trace[50]["code"] == -16 and trace[50]["half"] == 1


def test_replay_of_a_negative_offset_gives_a_positive_code():
    trace = ds.replay([1 - d if i >= 48 else 0 for i, d in enumerate(SMOKE)])
    assert trace[71]["code"] == 22 and trace[71]["done"] == 1


def test_replay_rerun_after_a_disagreeing_sign_vote():
    # sign 1, every bit voted 0 (cleared): magnitude 0, so the sign is voted again at strobes 72..74;
    # it disagrees (0), so the search runs again with sign 0, where a 0 keeps a bit: bit 4 kept, bit 3
    # cleared (1 1 1), bits 2 to 0 kept: code +23, final code on strobe 94, DONE on strobe 95
    decisions = [0] * 48 + [1, 1, 1] + [0] * 20 + [0, 0, 0] + [0, 0, 0, 0] + [0, 1, 1, 1] + [0] * 16 + [0] * 3
    trace = ds.replay(decisions)
    assert trace[73]["code"] == 16
    assert [step["done"] for step in trace[92:95]] == [0, 0, 1]
    assert trace[93]["code"] == 23 and trace[93]["cal"] == 0 and trace[92]["cal"] == 1


def test_replay_against_the_rtl(tmp_path):
    """The RTL under Icarus, fed the same decisions, gives the same code, CAL and DONE after each strobe."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("Icarus Verilog is not installed: the replay can't be held to the RTL")
    rng = np.random.default_rng(7)
    cases = [SMOKE, [0] * 48 + [1, 1, 1] + [0] * 20 + [0, 0, 0] + list(rng.integers(0, 2, 30))]
    cases += [list(rng.integers(0, 2, 110)) for _ in range(3)]
    for number, decisions in enumerate(cases):
        (tmp_path / f"dec{number}.txt").write_text("".join(f"{int(d)}\n" for d in decisions))
    bench = tmp_path / "tb.sv"
    bench.write_text(f"""`timescale 1ns / 1ps
module tb;
  logic clk = 1, rst_n = 1, dec = 0;
  logic cal, trim_s, trim_h, done, sat;
  logic [4:0] trim_m;
  logic decs [0:199];
  integer n, k;
  kamsa_cal dut(.clk(clk), .rst_n(rst_n), .dec(dec), .cal(cal), .trim_s(trim_s), .trim_h(trim_h),
                .trim_m(trim_m), .done(done), .sat(sat));
  initial begin
    for (n = 0; n < {len(cases)}; n = n + 1) begin
      #1 rst_n = 0; clk = 1; #10;
      case (n)
{''.join(f'        {i}: $readmemb("{tmp_path}/dec{i}.txt", decs, 0, {len(c) - 1});{chr(10)}' for i, c in enumerate(cases))}
      endcase
      rst_n = 1; #10;
      for (k = 0; k < {max(len(c) for c in cases)}; k = k + 1) begin
        dec = decs[k]; #5; clk = 0; #1;
        $display("%0d %0d %0d %0d %0d %0d", n, k, trim_s, trim_m, cal, done);
        #19; clk = 1; #25;
      end
    end
    $finish;
  end
endmodule
""")
    out = tmp_path / "tb.vvp"
    done = subprocess.run([iverilog, "-g2012", "-o", str(out), str(bench), str(ROOT / "rtl" / "kamsa_cal.sv")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [list(map(int, line.split())) for line in done.stdout.split("\n") if line and line[0].isdigit()]
    compared = 0
    for number, decisions in enumerate(cases):
        trace = ds.replay(decisions)
        for case, k, sign, magnitude, cal, finished in rows:
            if case == number and k < len(decisions):
                assert (trace[k]["code"], trace[k]["cal"], trace[k]["done"]) == (
                    -magnitude if sign else magnitude, cal, finished), f"case {number}, strobe {k + 1}"
                compared += 1
    assert compared == sum(len(c) for c in cases)


# --- the calibration trace from a ripple waveform ----------------------------------------------------

def ripple_wave(path, decisions, done_after, code_shift=0.0):
    """A ripple.txt: VDD 1.11 V +-30 mV at 33 MHz, STROBE rising at 10 ns + k 50 ns, RST_N rising at
    0.9 us, DOUT at each strobe's decision from 1 ns after its rising edge, DONE rising 0.5 ns after the
    falling edge of strobe done_after (counted after RST_N's rise) plus code_shift strobes."""
    time = np.arange(0, 0.9e-6 + (len(decisions) + 2) * 50e-9, 0.25e-9)
    vdd = 1.11 + np.where(np.mod(time, 30.3e-9) < 15.15e-9, 0.03, -0.03)
    phase = np.mod(time - 10e-9, 50e-9)
    strobe = np.where((phase > 0) & (phase < 25e-9) & (time > 10e-9), vdd, 0.0)
    rst = np.where(time > 0.9e-6, vdd, 0.0)
    # strobe n (n = 1, 2, ...) falls at 0.935 us + (n - 1) x 50 ns; its rising edge is 25 ns before
    dout = np.zeros_like(time)
    for n, dec in enumerate(decisions, start=1):
        rise = 0.91e-6 + (n - 1) * 50e-9
        dout[(time > rise + 1e-9) & (time <= rise + 51e-9)] = dec
    dout = dout * vdd
    done_time = 0.935e-6 + (done_after - 1 + code_shift) * 50e-9 + 0.5e-9
    done = np.where(time > done_time, vdd, 0.0)
    with open(path, "w") as stream:
        stream.write("time v(vdd) v(strobe) v(dout) v(done) v(rst_n) vin\n")
        for row in zip(time, vdd, strobe, dout, done, rst, np.full_like(time, 3e-3)):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_calibration_trace_known_search(tmp_path):
    trace = ds.calibration_trace(ripple_wave(tmp_path / "ripple.txt", SMOKE, 72), -22)
    assert trace["strobes"] == 72
    assert trace["codes"][71] == -22
    assert trace["done"] == pytest.approx(0.935e-6 + 71 * 50e-9 + 0.5e-9, abs=0.3e-9)
    assert trace["release"] == pytest.approx(0.9e-6, abs=0.3e-9)


def test_calibration_trace_disagreeing_code_or_done_fails(tmp_path):
    wave = ripple_wave(tmp_path / "ripple.txt", SMOKE, 72)
    with pytest.raises(ds.Garbled, match="printed 22"):
        ds.calibration_trace(wave, 22)
    late = ripple_wave(tmp_path / "late.txt", SMOKE, 72, code_shift=1)
    with pytest.raises(ds.Garbled, match="DONE"):
        ds.calibration_trace(late, -22)


# --- readers: missing and garbled inputs --------------------------------------------------------------

def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    case = tmp_path / "case"
    ripple_wave(case / "results/kamsa/spec/ripple/tt_vdd_1.11_sample_1/ripple.txt", SMOKE, 72)
    return case


def test_values_missing_and_garbled(tmp_path):
    with pytest.raises(ds.Missing, match="values.csv"):
        ds.read_values(tmp_path)
    spec = tmp_path / "kamsa" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\noffset,tt sample 1,0.2x,mV,schematic\n")
    with pytest.raises(ds.Garbled, match="not a number"):
        ds.read_values(tmp_path)
    (spec / "values.csv").write_text("row,where,value\noffset,tt,1\n")
    with pytest.raises(ds.Garbled, match="header"):
        ds.read_values(tmp_path)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\noffset,tt sampel 1,0.2,mV,schematic\n")
    with pytest.raises(ds.Garbled, match="can't read"):
        ds.read_values(tmp_path)


def test_values_known_rows():
    rows = ds.read_values(CASE / "results")
    offsets = ds.rows_named(rows, "offset")
    assert [(row["corner"], row["sample"], row["value"]) for row in offsets][:2] == [("tt", 1, 0.05), ("tt", 2, 0.2)]
    ripple = ds.rows_named(rows, "ripple")[0]
    assert ripple["at"] == {"vdd": "1.11"} and ripple["sample"] == 1


def test_mc_garbled(tmp_path):
    for change, match in ((lambda d: d.pop("residual_mv"), "no key residual_mv"),
                          (lambda d: d.update(n=9), "8 values where n = 9"),
                          (lambda d: d.update(corner="slow"), "corner 'slow'"),
                          (lambda d: d["raw_mv"].__setitem__(2, "x"), "not a number")):
        data = json.loads((CASE / "mc" / "tt.json").read_text())
        change(data)
        (tmp_path / "tt.json").write_text(json.dumps(data))
        with pytest.raises(ds.Garbled, match=match):
            ds.read_mc(tmp_path, "tt")
    (tmp_path / "tt.json").write_text("{")
    with pytest.raises(ds.Garbled, match="not JSON"):
        ds.read_mc(tmp_path, "tt")
    with pytest.raises(ds.Missing, match="slow.json"):
        ds.read_mc(tmp_path, "slow")


def test_phases_and_tdec_garbled(tmp_path):
    text = (CASE / "ripple_phases" / "phases.md").read_text()
    (tmp_path / "phases.md").write_text(text.replace("| 2.469 |", "| 2.4x9 |"))
    with pytest.raises(ds.Garbled, match="not a number"):
        ds.read_phases(tmp_path)
    (tmp_path / "phases.md").write_text(text.replace("1/4", "one"))
    with pytest.raises(ds.Garbled, match="can't read"):
        ds.read_phases(tmp_path)
    text = (CASE / "tdec" / "tdec.csv").read_text()
    (tmp_path / "tdec.csv").write_text(text.replace(",0.98", ",0.98,1"))
    with pytest.raises(ds.Garbled, match="fields"):
        ds.read_tdec(tmp_path)
    (tmp_path / "tdec.csv").write_text(text.split("\n", 1)[1])
    with pytest.raises(ds.Garbled, match="header"):
        ds.read_tdec(tmp_path)


# --- the sign-off table ---------------------------------------------------------------------------------

def table_lines(case, name="kamsa"):
    pending = ds.read_pending(case / "signoff" / "pending")
    verdict, lines = ds.sign_off_rows(name, case / "results", case / "signoff" / f"{name}.toml", pending, "extracted core")
    return verdict, {line.split(" | ")[0].strip("| "): line for line in lines}


def test_table_worst_margin_and_status():
    verdict, rows = table_lines(CASE)
    assert verdict == "OPEN"
    assert "| 1.45 (slow) | 1.55 ns |" in rows["t_decide"] and rows["t_decide"].endswith("| met |")
    assert "| 48 (tt sample 2) | 8 dB |" in rows["psrr"]
    assert "| 42.5 (tt sample 2) | -22.5 uV |" in rows["band"] and "unmet; pending: unmet at tt sample 2" in rows["band"]
    assert "| no figure |" in rows["model_match"] and "no figure; pending: not built yet" in rows["model_match"]
    assert "| none | 0.17 to 0.85 |" in rows["offset_raw"] and "stretch (gates nothing): printed" in rows["offset_raw"]
    assert "| 0.171 (fast) | 0.129 mV |" in rows["noise"] and "stretch (gates nothing): met" in rows["noise"]
    _, rows = table_lines(CASE, "kamsa_preamp")
    assert "| 10 to 20 V/V | 11.9 (fast) | 1.9 V/V |" in rows["preamp_gain"]


def test_worst_of_a_two_sided_limit_in_both_orders():
    row = {"name": "gain", "min": 10, "max": 20}
    for values, expected in (([19.5, 10.8], 19.5), ([10.8, 19.5], 19.5), ([10.3, 19.5], 10.3), ([19.5, 10.3], 10.3)):
        rows = [dict(row="gain", where=f"w{n}", value=value) for n, value in enumerate(values)]
        assert ds.row_worst(row, rows)[0] == expected
    rows = [dict(row="psrr", where="a", value=55.0), dict(row="psrr", where="b", value=48.0)]
    assert ds.row_worst({"name": "psrr", "min": 40}, rows) == (48.0, "b")
    assert ds.row_worst({"name": "psrr", "max": 60}, rows) == (55.0, "a")


def test_table_report_that_disagrees_or_lacks_a_row_fails(tmp_path):
    case = copy_case(tmp_path)
    path = case / "results" / "kamsa" / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.psrr"] = 50.0
    path.write_text(json.dumps(report))
    with pytest.raises(ds.Garbled, match="values.csv's worst is 48"):
        table_lines(case)
    report["figures"]["spec.psrr"] = 48.0
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "psrr"]
    path.write_text(json.dumps(report))
    with pytest.raises(ds.Garbled, match="no item for the row psrr"):
        table_lines(case)
    path.write_text(json.dumps({"verdict": "OPEN"}))
    with pytest.raises(ds.Garbled, match="checks.spec.items"):
        table_lines(case)


# --- the whole datasheet -------------------------------------------------------------------------------

def arguments(case, out, allow=False):
    return (["--results", str(case / "results"), "--mc", str(case / "mc"), "--tdec", str(case / "tdec"),
             "--phases", str(case / "ripple_phases"), "--signoff", str(case / "signoff"),
             "--template", str(ROOT / "docs" / "datasheet.in.md"), "--out", str(out)]
            + (["--allow-missing"] if allow else []))


def test_whole_datasheet_from_the_case(tmp_path):
    case = copy_case(tmp_path)
    out = tmp_path / "docs" / "datasheet.md"
    out.parent.mkdir()
    assert ds.main(arguments(case, out)) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by `make datasheet`")
    assert "{{" not in text and "Not filled" not in text
    assert "hold their final difference from 48 ns before each strobe, the first read after DONE included" \
        in " ".join(text.split())
    assert "final code -22" in text and "72 strobes" in text
    assert "| the three drawn blocks | 13187 |" in text           # 6411.768 + 5581.7216 + 1193.4238
    names = sorted(path.name for path in out.parent.glob("ds_*.png"))
    assert names == ["ds_calibration.png", "ds_offset.png", "ds_phases.png", "ds_tdec.png", "ds_trim_code.png"]
    assert all(0 < (out.parent / name).stat().st_size <= ds.PNG_LIMIT for name in names)


def test_missing_inputs_fail_or_are_marked(tmp_path, capsys):
    case = copy_case(tmp_path)
    (case / "mc" / "slow.json").unlink()
    shutil.rmtree(case / "results" / "kamsa" / "spec" / "model")
    out = tmp_path / "docs" / "datasheet.md"
    out.parent.mkdir()
    (out.parent / "ds_trim_code.png").write_bytes(b"an old curve")
    assert ds.main(arguments(case, out)) == 1
    lines = capsys.readouterr().err.strip().split("\n")
    assert len(lines) == 2 and all(line.startswith("make datasheet: missing input:") for line in lines)
    assert "slow.json" in lines[0] and "spec/model" in lines[1]
    assert not out.exists()
    assert ds.main(arguments(case, out, allow=True)) == 0
    text = out.read_text()
    assert "**Incomplete:**" in text and text.count("*Not filled:") == 2
    assert not (out.parent / "ds_trim_code.png").exists() and not (out.parent / "ds_offset.png").exists()
    assert (out.parent / "ds_tdec.png").exists()


def test_template_without_a_section_fails(tmp_path):
    case = copy_case(tmp_path)
    template = tmp_path / "datasheet.in.md"
    template.write_text((ROOT / "docs" / "datasheet.in.md").read_text().replace("{{TDEC}}", ""))
    out = tmp_path / "datasheet.md"
    args = arguments(case, out)
    args[args.index("--template") + 1] = str(template)
    assert ds.main(args) == 1
    assert not out.exists()
