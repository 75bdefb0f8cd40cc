"""Tests of benches/jitter_box.py's own arithmetic: the worst run, the run's point, the netlists."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import jitter_box as jb  # noqa: E402
import jitter_post as jp  # noqa: E402


def row(vdd, temp, ps):
    return ("tt", vdd, temp, None if ps is None else {"period_jitter_ps": ps}, None, None)


def test_worst_run_in_both_orders():
    a, b = row(1.62, -40, 107.4), row(1.98, -40, 149.9)
    assert jb.worst_run([a, b]) is b
    assert jb.worst_run([b, a]) is b


def test_worst_run_skips_failed_runs_and_none_left():
    a, bad = row(1.8, 27, 86.4), row(1.98, -40, None)
    assert jb.worst_run([bad, a]) is a
    assert jb.worst_run([bad]) is None


def test_point_of_reads_supply_and_temperature(tmp_path):
    p = tmp_path / "run.sp"
    p.write_text("* run\n.temp -40\n.param vdd=1.98\n")
    assert jb.point_of(p) == (1.98, -40.0)


def test_point_of_fails_without_them(tmp_path):
    p = tmp_path / "run.sp"
    p.write_text("* run\n.param vdd=1.98\n")
    with pytest.raises(jp.TermsError):
        jb.point_of(p)


def test_netlists_as_run(tmp_path):
    for n in ("bugosc_core.spice", "bugosc_ref.schematic.spice", "bugosc_sense.schematic.spice"):
        (tmp_path / n).write_text("*\n")
    assert jb.netlists_as_run(tmp_path) == ("extracted bugosc_core; schematic bugosc_ref,"
                                            " bugosc_sense")


def test_netlists_as_run_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(jp.TermsError):
        jb.netlists_as_run(tmp_path)
    with pytest.raises(jp.TermsError):
        jb.netlists_as_run(tmp_path / "missing")
