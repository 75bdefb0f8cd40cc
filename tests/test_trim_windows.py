"""Tests of benches/trim_windows.ctl, the 8 MHz code search that the benches include.

Each case runs tests/cases/trim_vco.sp, a behavioural oscillator f = F0 + DF code + DF2 code^2
whose nearest code to 8.00 MHz is known in closed form, in plain ngspice.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trim_vco.sp"
SEARCH = ROOT / "benches" / "trim_windows.ctl"


def nearest(f0, df, df2=0.0):
    return min(range(64), key=lambda c: abs(f0 + df * c + df2 * c * c - 8e6))


def run_case(tmp_path, f0, df, df2=0.0, clock_line=None, meas=None):
    text = CASE.read_text()
    text = text.replace("../../benches/trim_windows.ctl", str(SEARCH))
    if meas is not None:
        text = re.sub(r"^let tw_meas = .*$", f"let tw_meas = {meas}", text, flags=re.M)
    text = re.sub(r"^\.param F0=.*$", f".param F0={f0} DF={df} DF2={df2}", text, flags=re.M)
    if clock_line is not None:
        text = re.sub(r"^Bclk .*$", clock_line, text, flags=re.M)
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    out = run.stdout + run.stderr
    code = re.search(r"^code8 = (\S+)$", out, re.M)
    freq = re.search(r"^f8_mhz = (\S+)$", out, re.M)
    return run.returncode, (int(float(code.group(1))) if code else None), \
        (float(freq.group(1)) if freq else None), out


@pytest.mark.parametrize("f0, df", [
    (4.6e6, 0.143e6),    # the plan's typical line: code 24 (8.032 MHz)
    (5.0e6, 0.2e6),      # exactly on 8.00 MHz at code 15
    (6.2e6, 0.13e6),     # fast corner: 8.00 crossed low in the range
])
def test_known_answer(tmp_path, f0, df):
    rc, code, f8, out = run_case(tmp_path, f0, df)
    assert rc == 0, out
    assert code == nearest(f0, df)
    assert f8 == pytest.approx((f0 + df * code) / 1e6, rel=2e-3)


def test_nearest_below_and_above(tmp_path):
    # 8.00 MHz a quarter step above code 20, then a quarter step below code 21: the search must
    # pick the nearer side in both orders, not always the code under or over the target.
    df = 0.2e6
    rc, code, _, out = run_case(tmp_path, 8e6 - 20 * df - 0.25 * df, df)
    assert rc == 0, out
    assert code == 20
    rc, code, _, out = run_case(tmp_path, 8e6 - 21 * df + 0.25 * df, df)
    assert rc == 0, out
    assert code == 21


def test_bowed_curve_recentres(tmp_path):
    # A strong bow puts the estimate from code 24 and the law f ~ (32 + code) several codes
    # off; the search must walk to the true nearest code.
    f0, df, df2 = 4.0e6, 0.02e6, 1.4e3
    want = nearest(f0, df, df2)
    est = round(56 * 8e6 / (f0 + df * 24 + df2 * 24 * 24) - 32)
    assert abs(est - want) > 2          # the case really needs a recentring pass
    rc, code, _, out = run_case(tmp_path, f0, df, df2)
    assert rc == 0, out
    assert code == want


def test_out_of_range_ends(tmp_path):
    rc, code, _, out = run_case(tmp_path, 2.0e6, 0.05e6)     # 8 MHz above the whole range
    assert rc == 0 and code == 63, out
    rc, code, _, out = run_case(tmp_path, 8.6e6, 0.1e6)      # 8 MHz below the whole range
    assert rc == 0 and code == 0, out


def test_dead_clock_fails(tmp_path):
    # A clock that never toggles is a check that can't run: ngspice must exit non-zero.
    rc, code, _, out = run_case(tmp_path, 4.6e6, 0.143e6, clock_line="Bclk clk_ring 0 v = 0.2")
    assert rc != 0, out
    assert "trim_windows: error" in out


def test_list_mode_measures_each_code(tmp_path):
    # list mode: the carries bench's codes, each frequency within 0.2 % of the known line
    text = CASE.read_text().replace("../../benches/trim_windows.ctl", str(SEARCH))
    text = text.replace("let tw_search = 1", "let tw_search = 0\nlet tw_n = 6\n"
                        "compose tw_codes values 15 16 31 32 47 48")
    text = text.replace('echo "code8 = $&code8"\necho "f8_mhz = $&f8_mhz"',
                        'let fl = tw_f / 1e6\nprint fl[0] fl[1] fl[2] fl[3] fl[4] fl[5]')
    deck = tmp_path / "list.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    got = [float(v) for v in re.findall(r"^fl\[\d\] = (\S+)$", run.stdout, re.M)]
    want = [(4.6e6 + 0.143e6 * c) / 1e6 for c in (15, 16, 31, 32, 47, 48)]
    assert got == pytest.approx(want, rel=2e-3)


def test_drifting_window_is_an_error(tmp_path):
    # The frequency still moving through the window (1 % a microsecond, so the halves of a 2 us
    # window differ by about 1 %) must stop the run, not give a number.
    case = CASE.read_text().replace("../../benches/trim_windows.ctl", str(SEARCH))
    case = re.sub(r"^Bph .*$", "Bph 0 ph i = 1e-9 * (F0 + DF * v(code)) * (1 + 1e4 * time)",
                  case, flags=re.M)
    deck = tmp_path / "drift.sp"
    deck.write_text(case)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode != 0, out
    assert "not settled" in out


def test_settled_window_passes_the_check(tmp_path):
    # The same oscillator without drift: the check passes and prints a small halves difference.
    rc, code, _, out = run_case(tmp_path, 4.6e6, 0.143e6)
    assert rc == 0, out
    diffs = [float(x) for x in re.findall(r"settle_pct (\S+)", out)]
    assert diffs and max(diffs) < 0.05


def test_too_few_periods_is_an_error(tmp_path):
    # A window that still holds fewer than three whole periods after its three fourfold
    # lengthenings (0.1 us grown to 6.4 us, at 0.2-0.5 MHz) can't be judged: an error, no number.
    rc, code, _, out = run_case(tmp_path, 0.2e6, 0.005e6, meas="0.1u")
    assert rc != 0, out
    assert "fewer than three whole periods" in out or "no two clock edges" in out
    assert out.count("lengthened to") == 3


def test_slow_window_is_lengthened(tmp_path):
    # 0.6 us holds under two periods at 3.2 MHz (code 24 of 2.0 + 0.05 code MHz): the window is
    # run again 2.4 us long and the frequency measured, not refused (a slow ring, a broken one
    # too, reports its frequency). The search ends at code 63, 5.15 MHz.
    rc, code, f8, out = run_case(tmp_path, 2.0e6, 0.05e6, meas="0.6u")
    assert rc == 0, out
    assert re.search(r"code 24: 2 clock rises in the window; lengthened to 2\.4e-0*6 s", out, re.I), out
    assert code == 63
    assert f8 == pytest.approx(5.15, rel=2e-3)


def test_each_code_runs_once(tmp_path):
    # The plan's typical line: code 24 first (8.032 MHz), the law's centre is 24 again (not run
    # again), its neighbour below 23 (7.889 MHz) brackets 8.00 MHz: two windows, 24 the nearer.
    rc, code, _, out = run_case(tmp_path, 4.6e6, 0.143e6)
    assert rc == 0, out
    assert code == 24
    runs = re.findall(r"^trim_windows: code (\d+) f_mhz", out, re.M)
    assert runs == ["24", "23"], out
    assert "from 2 windows" in out
    # the bowed curve walks several codes: still no code twice
    rc, code, _, out = run_case(tmp_path, 4.0e6, 0.02e6, 1.4e3)
    assert rc == 0, out
    runs = re.findall(r"^trim_windows: code (\d+) f_mhz", out, re.M)
    assert len(runs) == len(set(runs)) and len(runs) >= 3, out


def test_falling_line_is_an_error(tmp_path):
    # A ring that slows as the code rises (a broken mirror) never brackets 8.00 MHz on the way the
    # search walks: after eight codes it must stop with an error, not give a code.
    rc, code, _, out = run_case(tmp_path, 12.0e6, -0.05e6)
    assert rc != 0, out
    assert "not bracketed after 8 codes" in out
    assert code is None
