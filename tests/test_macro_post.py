"""Tests of benches/macro_post.py, the macro bench's figures from its waveforms."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import macro_post as mp  # noqa: E402

V = 1.8
DT = 1e-9          # 1 ns samples, 0.2 ns edges are interpolated
EDGE = 0.2e-9


def level(t, edges, start=0.0):
    """Piecewise-linear logic level: edges is a sorted list of (time, new level)."""
    v = start
    for te, lv in edges:
        if t >= te + EDGE:
            v = lv
        elif t > te:
            return v + (lv - v) * (t - te) / EDGE
    return v


def clock(t0, t1, period, duty=0.5):
    out, t = [], t0
    while t + period <= t1:
        out += [(t, V), (t + duty * period, 0.0)]
        t += period
    return out


def build(wakes, t_end, period=125e-9, extra=()):
    """wakes: list of (t_en_up, t_ok, t_en_dn or None); the clock is gated from t_ok + 10 ns."""
    en, ok, clk = [], [], []
    for up, t_ok, dn in wakes:
        stop = dn if dn is not None else t_end
        en.append((up, V))
        ok.append((t_ok, V))
        clk += clock(t_ok + 10e-9, stop + 30e-9, period)
        if dn is not None:
            en.append((dn, 0.0))
            ok.append((dn + 250e-9, 0.0))
    clk = sorted(clk + list(extra))
    n = int(t_end / DT)
    t = [i * DT for i in range(n + 1)]
    return (t, [level(x, clk) for x in t], [level(x, ok) for x in t], [level(x, en) for x in t])


def test_clean_run_known_answers():
    wakes = [(0.2e-6, 3.0e-6, 8e-6), (10e-6, 12.5e-6, None)]
    t, clk, ok, en = build(wakes, 16e-6)
    f = mp.analyse(t, clk, ok, en, V)
    assert f["f_out_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert f["duty_pct"] == pytest.approx(50, abs=0.5)
    assert f["glitches"] == 0
    assert f["period_err_pct"] < 0.1
    # wake 1: 2.8 us to clk_ok, first edge 10 ns later (plus half an edge); wake 2: 2.5 us
    assert f["wake_us"] == pytest.approx(2.8 + 0.0101, abs=2e-3)
    assert f["gated_periods"] > 50


def test_longest_wake_in_both_orders():
    a = mp.analyse(*build([(0.2e-6, 4.2e-6, 8e-6), (10e-6, 11.5e-6, None)], 16e-6), V)
    b = mp.analyse(*build([(0.2e-6, 1.7e-6, 8e-6), (10e-6, 14.0e-6, None)], 18e-6), V)
    assert a["wake_us"] == pytest.approx(4.0 + 0.0101, abs=2e-3)
    assert b["wake_us"] == pytest.approx(4.0 + 0.0101, abs=2e-3)


def test_duty_is_high_time_not_low_time():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, clk, ok, en = build(wakes, 8e-6)
    clk30 = [0.0] * len(t)
    edges = clock(3.01e-6, 8e-6, 125e-9, duty=0.3)
    clk30 = [level(x, edges) for x in t]
    assert mp.analyse(t, clk30, ok, en, V)["duty_pct"] == pytest.approx(30, abs=0.5)


def test_pulse_before_clk_ok_is_a_glitch():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, clk, ok, en = build(wakes, 8e-6, extra=[(1.0e-6, V), (1.06e-6, 0.0)])
    assert mp.analyse(t, clk, ok, en, V)["glitches"] == 1


def test_runt_and_short_pulse_are_glitches():
    wakes = [(0.2e-6, 3.0e-6, None)]
    base = build(wakes, 8e-6)
    t, clk, ok, en = base
    # a 10 ns runt to 0.5 V after the run has settled, inside a low phase
    runt = [v if not (5.09e-6 < x < 5.10e-6) else max(v, 0.5) for x, v in zip(t, clk)]
    assert mp.analyse(t, runt, ok, en, V)["glitches"] == 1
    # a full-swing 20 ns pulse inside a low phase: short high and two short lows
    short = [v if not (5.09e-6 < x < 5.11e-6) else V for x, v in zip(t, clk)]
    assert mp.analyse(t, short, ok, en, V)["glitches"] >= 1


def test_period_error_both_signs():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, _, ok, en = build(wakes, 8e-6)
    for first in (135e-9, 115e-9):          # the first gated period 8 % long, then 8 % short
        edges = [(3.01e-6, V), (3.01e-6 + first / 2, 0.0)]
        edges += clock(3.01e-6 + first, 8e-6, 125e-9)
        clk = [level(x, edges) for x in t]
        assert mp.analyse(t, clk, ok, en, V)["period_err_pct"] == pytest.approx(8, abs=0.2)


def test_wake_without_clk_ok_counts_whole_window():
    wakes = [(0.2e-6, 3.0e-6, 6e-6), (7e-6, 9e-6, None)]
    t, clk, ok, en = build(wakes, 14e-6)
    ok2 = [v if not (3.0e-6 <= x < 6.3e-6) else 0.0 for x, v in zip(t, ok)]
    clk2 = [v if not (x < 6.5e-6) else 0.0 for x, v in zip(t, clk)]
    f = mp.analyse(t, clk2, ok2, en, V)
    assert f["wake_us"] == pytest.approx(5.8, abs=1e-2)


def write(tmp_path, wave, info="vhigh = 1.8\n"):
    (tmp_path / "macro_wave.txt").write_text(wave)
    (tmp_path / "macro_info.txt").write_text(info)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "macro_post.py"),
                           str(tmp_path)], capture_output=True, text=True)


def wave_text(t, clk, ok, en):
    rows = ["time v(clk_out) v(clk_ok) v(en)"]
    rows += [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, clk, ok, en)]
    return "\n".join(rows) + "\n"


def test_script_prints_figures(tmp_path):
    t, clk, ok, en = build([(0.2e-6, 3.0e-6, None)], 6e-6)
    run = write(tmp_path, wave_text(t, clk, ok, en))
    assert run.returncode == 0, run.stderr
    figs = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figs["f_out_mhz"]) == pytest.approx(8.0, rel=1e-3)
    assert int(figs["glitches"]) == 0


@pytest.mark.parametrize("mangle", [
    lambda s: "",                                              # empty
    lambda s: s.replace("v(clk_ok) ", ""),                     # a column's name missing
    lambda s: s.replace("time v(clk_out) v(clk_ok) v(en)", "time v(clk_ok) v(clk_out) v(en)"),
    lambda s: s.replace(s.splitlines()[5], s.splitlines()[5] + " 0.0"),   # extra column
    lambda s: s.replace(s.splitlines()[5], "1e-9 0.0 nan 0.0"),            # not finite
    lambda s: s.replace(s.splitlines()[7], "x 0 0 0"),                     # garbled
    lambda s: "\n".join(s.splitlines()[:2000]) + "\n",          # too short: no final period
])
def test_bad_wave_fails(tmp_path, mangle):
    t, clk, ok, en = build([(0.2e-6, 3.0e-6, None)], 6e-6)
    run = write(tmp_path, mangle(wave_text(t, clk, ok, en)))
    assert run.returncode != 0
    assert "f_out_mhz" not in run.stdout


@pytest.mark.parametrize("info", ["", "vhigh = fast\n", "vdd = 1.8\n", "vhigh = 0\n"])
def test_bad_info_fails(tmp_path, info):
    t, clk, ok, en = build([(0.2e-6, 3.0e-6, None)], 6e-6)
    run = write(tmp_path, wave_text(t, clk, ok, en), info)
    assert run.returncode != 0
