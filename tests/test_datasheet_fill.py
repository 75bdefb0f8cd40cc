"""Tests of doc/datasheet_fill.py, which fills the datasheet's template from a signoff run."""
import json
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_fill as df  # noqa: E402

RUN = CASES / "datasheet_run"
CORE = CASES / "datasheet_core"
TEMPLATE = CASES / "datasheet_template.md.in"


def filler(run=RUN):
    return df.Filler(run, CORE, "test run")


def test_known_answer():
    out = filler().fill(TEMPLATE.read_text(), absent=["model"])
    expected = (CASES / "datasheet_expected.md").read_text().replace("RUN has", f"{RUN} has")
    assert out == expected


@pytest.mark.parametrize("value, text", [
    (29451.49845, "29451"), (0.132126, "0.1321"), (4.50609, "4.506"), (13.39, "13.39"),
    (-40.0, "-40.00"), (0.0, "0"), (1.0e-6, "0.000001000"), (99999.6, "100000"),
])
def test_four_significant_digits(value, text):
    assert df.sig(value) == text


def test_max_and_min_in_both_orders():
    values = df.read_values(RUN)
    assert df.pick(values, "step_up", "", "max") == ("tt sample 2", 3.2)
    assert df.pick(values, "step_down", "", "max") == ("tt sample 1", 3.2)
    assert df.pick(values, "step_up", "", "min") == ("tt sample 1", 3.0)
    assert df.pick(values, "step_down", "", "min") == ("tt sample 2", 3.0)
    assert df.pick(values, "step_up", "ss_cold", "max") == ("ss_cold sample 1", 3.1)


def test_missing_figure_fails():
    with pytest.raises(df.FillError, match="no figure wake_us"):
        filler().fill("{{fig:jitter.wake_us@tt}}")
    with pytest.raises(df.FillError, match="no such run folder"):
        filler().fill("{{fig:jitter.period_jitter_ps@ff_hot}}")


def test_missing_row_fails():
    with pytest.raises(df.FillError, match="no value of row coverage_low at 'ss_cold'"):
        filler().fill("{{row:coverage_low@ss_cold}}")
    with pytest.raises(df.FillError, match="no value of row jitter"):
        filler().fill("{{rowmax:jitter}}")


def test_missing_bench_without_absent_fails():
    with pytest.raises(df.FillError, match="model_agreement"):
        filler().fill(TEMPLATE.read_text())


def test_absent_bench_that_ran_fails():
    text = "<!--bench:jitter-->{{fig:jitter.period_jitter_ps@tt}}<!--/bench:jitter-->"
    assert filler().fill(text) == "86.43<!--fig:jitter.period_jitter_ps@tt-->"
    with pytest.raises(df.FillError, match="the bench ran"):
        filler().fill(text, absent=["jitter"])
    with pytest.raises(df.FillError, match="no block for that bench"):
        filler().fill(text, absent=["model"])


@pytest.mark.parametrize("text, message", [
    ("{{figure:jitter.period_jitter_ps@tt}}", "unknown marker"),
    ("{{fig:jitter.period_jitter_ps}}", "BENCH.NAME@FOLDER"),
    ("{{row:coverage_low}}", "ROW@WHERE"),
    ("{{fig:jitter.period_jitter_ps@tt%q}}", "format"),
    ("{{status:jitter}}", "no verdict on row jitter"),
    ("{{core:bugosc_core.wiring_fF}}", "not a number"),
    ("{{core:bugosc_core.width_um}}", "no figure"),
    ("{{doctable:tests/cases/datasheet_doc.md#Mean current into vdda twice#Worst}}",
     "2 table rows"),
    ("{{doctable:tests/cases/datasheet_doc.md#Mean current into vdda and vddd#Best}}",
     "no column"),
    ("{{doc:tests/cases/datasheet_doc.md#(Mean current)}}", "4 matches"),
    ("{{doc:tests/cases/no_such_doc.md#(x)}}", "no such document"),
    ("{{row:coverage_low@tt temp=27 vdd=1.8", "garbled"),
    ("<!--bench:model-->text", "unmatched block"),
])
def test_bad_marker_fails(text, message):
    with pytest.raises(df.FillError, match=re.escape(message)):
        filler().fill(text)


def test_garbled_values_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    csv = run / "spec" / "values.csv"
    csv.write_text(csv.read_text().replace("4.50609", "4.5o609"))
    with pytest.raises(df.FillError, match="not a number"):
        filler(run).fill("{{row:coverage_low@ff_hot temp=27 vdd=1.8}}")
    csv.write_text("row,value\ncoverage_low,4.5\n")
    with pytest.raises(df.FillError, match="header"):
        filler(run).fill("{{row:coverage_low@ff_hot temp=27 vdd=1.8}}")


def test_two_values_at_one_where_fail(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    csv = run / "spec" / "values.csv"
    csv.write_text(csv.read_text() + "glitches,tt,1.0,,schematic\n")
    with pytest.raises(df.FillError, match="two values"):
        filler(run).fill("{{row:glitches@tt}}")


def script(*args):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_fill.py"), *args],
                          capture_output=True, text=True)


def test_script_writes_with_its_header(tmp_path):
    out = tmp_path / "sheet.md"
    r = script("--run", str(RUN), "--core", str(CORE), "--label", "test run", "--absent",
               "model", "--template", str(TEMPLATE), "--out", str(out))
    assert r.returncode == 0, r.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == ("<!-- generated by doc/datasheet_fill.py from "
                        "tests/cases/datasheet_template.md.in; do not edit -->")
    assert lines[1] == "# Test sheet"
    assert lines[3] == (f"*Generated by doc/datasheet_fill.py from "
                        f"tests/cases/datasheet_template.md.in and the run folder {RUN} "
                        f"(test run); do not edit.*")
    assert "| tt | 4.506<!--fig:coverage_low@tt temp=27 vdd=1.8--> |" in lines


def test_script_fails_on_a_missing_figure_and_writes_nothing(tmp_path):
    template = tmp_path / "t.md.in"
    template.write_text("# Sheet\n{{fig:jitter.f_osc_mhz@tt}}\n")
    out = tmp_path / "sheet.md"
    r = script("--run", str(RUN), "--template", str(template), "--out", str(out))
    assert r.returncode == 1
    assert "no figure f_osc_mhz" in r.stderr
    assert not out.exists()


def test_script_fails_without_a_run_folder(tmp_path):
    r = script("--run", str(tmp_path), "--template", str(TEMPLATE), "--out",
               str(tmp_path / "sheet.md"))
    assert r.returncode == 1
    assert "not a signoff output folder" in r.stderr


def test_datasheet_template_markers_are_well_formed():
    """Every marker of doc/datasheet.md.in is of a known kind, with its arguments' shape."""
    text = (ROOT / "doc" / "datasheet.md.in").read_text()
    markers = df.MARKER.findall(text)
    assert len(markers) > 50
    for kind, arg in markers:
        assert kind in df.KINDS, kind
        if kind == "fig":
            assert re.fullmatch(r"[a-z_]+\.[a-z0-9_]+@[A-Za-z0-9_.\-]+(%[^%]+)?", arg), arg
        if kind == "row":
            assert re.fullmatch(r"[a-z_0-9]+@[^%]+(%[^%]+)?", arg), arg
    blocks = set(re.findall(r"<!--bench:(\w+)-->", text))
    assert blocks == set(re.findall(r"<!--/bench:(\w+)-->", text)) == {"model", "qual_flow"}
    assert "{{" not in df.MARKER.sub("", text) and "}}" not in df.MARKER.sub("", text)


def test_error_status_says_no_verdict(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    report = run / "report.json"
    data = json.loads(report.read_text())
    items = data["checks"]["spec"]["items"]
    row = next(it for it in items if it.get("status") == "pass")
    row["status"] = "error"
    report.write_text(json.dumps(data))
    out = filler(run).fill("{{status:%s}}" % row["name"])
    assert out == "no verdict in this run (some of its runs gave no value)"
    row["status"] = "broken"
    report.write_text(json.dumps(data))
    with pytest.raises(df.FillError, match="has status 'broken'"):
        filler(run).fill("{{status:%s}}" % row["name"])
