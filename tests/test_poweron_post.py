"""Tests of benches/poweron_post.py, the power-on bench's figures and the shared pulse judge."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import poweron_post as pp  # noqa: E402
from macro_post import WaveError  # noqa: E402

V = 1.8
DT = 1e-9          # 1 ns samples, 0.2 ns edges are interpolated
EDGE = 0.2e-9
P = 125e-9         # 8 MHz
T_RAMP = 10e-6


def level(t, edges, start=0.0):
    """Piecewise-linear logic level: edges is a sorted list of (time, new level)."""
    v = start
    for te, lv in edges:
        if t >= te + EDGE:
            v = lv
        elif t > te:
            return v + (lv - v) * (t - te) / EDGE
    return v


def clock(t0, t1, period=P, high=None):
    high = period / 2 if high is None else high
    out, t = [], t0
    while t + period <= t1:
        out += [(t, V), (t + high, 0.0)]
        t += period
    return out


def record(t_ok, t_end, clk_edges=None, ok_edges=None):
    """clk_ok rises at t_ok; the clock runs from t_ok + 10 ns unless clk_edges is given; vddd
    ramps from 0 to V over T_RAMP."""
    clk_edges = clock(t_ok + 10e-9, t_end) if clk_edges is None else clk_edges
    ok_edges = [(t_ok, V)] if ok_edges is None else ok_edges
    n = int(round(t_end / DT))
    t = [i * DT for i in range(n + 1)]
    return (t, [level(x, sorted(clk_edges)) for x in t], [level(x, ok_edges) for x in t],
            [V * min(x / T_RAMP, 1.0) for x in t])


@pytest.fixture(scope="module")
def clean():
    return record(12e-6, 20e-6)


def test_clean_record_known_answers(clean):
    t, clk, ok, vdd = clean
    f = pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)
    assert f["glitches"] == 0
    assert f["f_out_mhz"] == pytest.approx(8.0, rel=1e-4)
    assert f["period_err_pct"] < 0.01
    # clk_ok at 12 us, first gated rise 10 ns after it; 1 ns samples put each half-way
    # crossing half a sample after its edge starts
    assert f["clk_ok_at_us"] == pytest.approx(12.0005, abs=2e-4)
    assert f["first_edge_at_us"] == pytest.approx(12.0105, abs=2e-4)
    assert f["wake_us"] == pytest.approx(2.0105, abs=2e-4)
    assert f["gated_periods"] == 62   # 63 pulses from 12.01 us, the last by 20 us


def test_wake_counts_from_the_ramp_end_and_stops_at_zero():
    t, clk, ok, vdd = record(9e-6, 17e-6)
    f = pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)
    assert f["wake_us"] == 0.0
    assert f["first_edge_at_us"] == pytest.approx(9.0105, abs=2e-4)
    f = pp.analyse(t, clk, ok, vdd, V, 8e-6, P)
    assert f["wake_us"] == pytest.approx(1.0105, abs=2e-4)


def test_pulse_before_clk_ok_is_a_glitch():
    edges = clock(12.01e-6, 20e-6) + [(11.0e-6, V), (11.0625e-6, 0.0)]
    t, clk, ok, vdd = record(12e-6, 20e-6, clk_edges=edges)
    f = pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)
    assert f["glitches"] == 1
    # it is not a gated edge: the wake still starts at the first pulse after clk_ok
    assert f["first_edge_at_us"] == pytest.approx(12.0105, abs=2e-4)


def test_pulse_after_clk_ok_fell_is_a_glitch_but_the_last_whole_one_is_not():
    # clk_ok up 12-15 us and from 16 us; the clock runs 12.01-15.01 us (its last pulse rises
    # 10 ns after clk_ok fell) and from 16.01 us; one pulse at 15.5 us, with clk_ok low
    edges = clock(12.01e-6, 15.02e-6) + clock(16.01e-6, 24e-6) + [(15.5e-6, V), (15.56e-6, 0.0)]
    oks = [(12e-6, V), (15e-6, 0.0), (16e-6, V)]
    t, clk, ok, vdd = record(12e-6, 24e-6, clk_edges=edges, ok_edges=oks)
    assert pp.judge(t, clk, ok, V, P)["glitches"] == 1


def test_runt_is_one_glitch(clean):
    t, clk, ok, vdd = clean
    # 10 ns to 1.2 V in a low phase (crosses half vhigh, never 0.9 vhigh)
    runt = [max(v, 1.2) if 15.08e-6 < x < 15.09e-6 else v for x, v in zip(t, clk)]
    assert pp.analyse(t, runt, ok, vdd, V, T_RAMP, P)["glitches"] == 1
    # 10 ns to 0.6 V: under half vhigh, still a runt
    runt = [max(v, 0.6) if 15.08e-6 < x < 15.09e-6 else v for x, v in zip(t, clk)]
    assert pp.analyse(t, runt, ok, vdd, V, T_RAMP, P)["glitches"] == 1


def test_hump_on_the_ramp_known_answers(clean):
    t, clk, ok, vdd = clean
    # clk_out creeps to 0.20 V around 3.75 us (vddd 0.675 V there): above 0.1 vhigh, a runt
    hump = [max(v, 0.20 * max(0.0, 1 - abs(x - 3.75e-6) / 0.3e-6)) for x, v in zip(t, clk)]
    f = pp.analyse(t, hump, ok, vdd, V, T_RAMP, P)
    assert f["glitches"] == 1
    assert f["early_peak_v"] == pytest.approx(0.20, abs=1e-3)
    assert f["early_peak_frac"] == pytest.approx(0.20 / 0.675, abs=2e-3)
    # to 0.15 V: under 0.1 vhigh (0.18 V), no excursion; its peak is still printed
    hump = [max(v, 0.15 * max(0.0, 1 - abs(x - 3.75e-6) / 0.3e-6)) for x, v in zip(t, clk)]
    f = pp.analyse(t, hump, ok, vdd, V, T_RAMP, P)
    assert f["glitches"] == 0
    assert f["early_peak_v"] == pytest.approx(0.15, abs=1e-3)


def test_short_high_and_short_low_are_glitches():
    # a 30 ns high (under P/3 = 41.7 ns) among 62.5 ns ones
    edges = clock(12.01e-6, 15e-6) + [(15e-6, V), (15.03e-6, 0.0)] + clock(15.125e-6, 20e-6)
    t, clk, ok, vdd = record(12e-6, 20e-6, clk_edges=edges)
    assert pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)["glitches"] == 1
    # a 30 ns low: the pulse after it rises 30 ns after the previous one fell
    edges = clock(12.01e-6, 15e-6) + [(15e-6, V), (15.095e-6, 0.0)] + clock(15.125e-6, 20e-6)
    t, clk, ok, vdd = record(12e-6, 20e-6, clk_edges=edges)
    assert pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)["glitches"] == 1


def test_a_long_pulse_is_no_glitch(clean):
    # 50 ns high, 75 ns low: both above a third of the period
    edges = clock(12.01e-6, 20e-6, high=50e-9)
    t, clk, ok, vdd = record(12e-6, 20e-6, clk_edges=edges)
    assert pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)["glitches"] == 0


@pytest.mark.parametrize("early,late", [(115e-9, 130e-9), (130e-9, 115e-9)])
def test_largest_period_error_in_both_orders(early, late):
    # one period 8 % short and one 4 % long, in either order, then a settled run
    r0 = 12.01e-6
    rises = [r0, r0 + P, r0 + P + early, r0 + 2 * P + early, r0 + 2 * P + early + late]
    t1 = rises[-1]
    while t1 + P < 20e-6:
        t1 += P
        rises.append(t1)
    edges = []
    for r in rises:
        edges += [(r, V), (r + 50e-9, 0.0)]
    t, clk, ok, vdd = record(12e-6, 20e-6, clk_edges=edges)
    f = pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)
    assert f["period_err_pct"] == pytest.approx(8.0, abs=0.05)
    assert f["glitches"] == 0


def test_period_error_after_the_ramp_leaves_the_ramp_out():
    # gated from 9 us; one period 10.4 % short (112 ns) at 9.5 us, in the ramp, and one 4 %
    # long (130 ns) at 12 us; every rise on a whole ns (the samples)
    steps = [125] * 4 + [112, 138] + [125] * 18 + [130, 120] + [125] * 30
    rises = [9.01e-6]
    for d in steps:
        rises.append(rises[-1] + d * 1e-9)
    edges = []
    for x in rises:
        edges += [(x, V), (x + 50e-9, 0.0)]
    t, clk, ok, vdd = record(9e-6, 17e-6, clk_edges=edges)
    f = pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)
    assert f["period_err_pct"] == pytest.approx(10.4, abs=0.05)
    assert f["period_err_after_ramp_pct"] == pytest.approx(4.0, abs=0.05)
    assert f["glitches"] == 0


def test_periods_are_judged_against_the_settled_period_in_both_signs(clean):
    t, clk, ok, vdd = clean
    # the record runs at 125 ns; a settled period 1 % longer or shorter than that
    for final, err in ((126.25e-9, 0.990099), (123.75e-9, 1.010101)):
        f = pp.analyse(t, clk, ok, vdd, V, T_RAMP, final)
        assert f["period_err_pct"] == pytest.approx(err, abs=1e-3)
        assert f["f_out_mhz"] == pytest.approx(1e-6 / final, rel=1e-9)
        assert f["f_tail_mhz"] == pytest.approx(8.0, rel=1e-4)


def test_fewer_than_ten_gated_periods_is_an_error():
    t, clk, ok, vdd = record(12e-6, 13.2e-6)
    with pytest.raises(WaveError, match="fewer than 10"):
        pp.analyse(t, clk, ok, vdd, V, T_RAMP, P)


def test_no_settled_period_is_an_error(clean):
    t, clk, ok, vdd = clean
    with pytest.raises(WaveError, match="no settled final period"):
        pp.analyse(t, clk, ok, vdd, V, T_RAMP, 0.0)


def test_clk_ok_never_rising_is_an_error():
    t, clk, _, vdd = record(12e-6, 20e-6)
    with pytest.raises(WaveError, match="never rises"):
        pp.analyse(t, clk, [0.0] * len(t), vdd, V, T_RAMP, P)


def wave_text(t, clk, ok, vdd):
    rows = ["time v(clk_out) v(clk_ok) v(vddd)"]
    rows += [f"{a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, clk, ok, vdd)]
    return "\n".join(rows) + "\n"


INFO = "vhigh = 1.8\nt_ramp = 1e-05\nfinal_period_ns = 125\n"


def run_script(tmp_path, wave, info=INFO):
    if wave is not None:
        (tmp_path / "poweron_wave.txt").write_text(wave)
    if info is not None:
        (tmp_path / "poweron_info.txt").write_text(info)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "poweron_post.py"),
                           str(tmp_path)], capture_output=True, text=True)


def test_script_prints_figures(tmp_path, clean):
    run = run_script(tmp_path, wave_text(*clean))
    assert run.returncode == 0, run.stderr
    figs = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figs) == {"glitches", "period_err_pct", "period_err_after_ramp_pct", "wake_us",
                         "first_edge_at_us",
                         "clk_ok_at_us", "f_out_mhz", "f_tail_mhz", "gated_periods",
                         "early_peak_v", "early_peak_frac"}
    assert int(figs["glitches"]) == 0
    assert float(figs["wake_us"]) == pytest.approx(2.010, abs=2e-3)
    assert float(figs["f_out_mhz"]) == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("mangle", [
    lambda s: None,                                             # missing
    lambda s: "",                                               # empty
    lambda s: s.replace("v(clk_out) v(clk_ok)", "v(clk_ok) v(clk_out)"),      # swapped
    lambda s: s.replace(s.splitlines()[5], s.splitlines()[5] + " 0.0"),   # extra column
    lambda s: s.replace(s.splitlines()[5], "5e-9 0.0 nan 0.0"),           # not finite
    lambda s: s.replace(s.splitlines()[7], "x 0 0 0"),                    # garbled
    lambda s: s.replace(" v(vddd)", ""),                                  # a column's name missing
    lambda s: "\n".join(s.splitlines()[:13000]) + "\n",         # cut at 13 us: too short
])
def test_bad_wave_fails(tmp_path, clean, mangle):
    run = run_script(tmp_path, mangle(wave_text(*clean)))
    assert run.returncode != 0
    assert "glitches" not in run.stdout


@pytest.mark.parametrize("info", [
    None, "",
    "vhigh = 1.8\nt_ramp = 1e-05\n",                                   # no final period
    "t_ramp = 1e-05\nfinal_period_ns = 125\n",                         # no vhigh
    "vhigh = fast\nt_ramp = 1e-05\nfinal_period_ns = 125\n",           # not a number
    "vhigh = 1.8\nt_ramp = 1e-05\nfinal_period_ns = 125\nvdd = 1.8\n",  # an unknown name
    "vhigh = 1.8\nvhigh = 1.8\nt_ramp = 1e-05\nfinal_period_ns = 125\n",  # twice
    "vhigh = 0\nt_ramp = 1e-05\nfinal_period_ns = 125\n",              # no sensible vhigh
    "vhigh = 1.8\nt_ramp = 1e-05\nfinal_period_ns = 1.25e-07\n",       # seconds, not ns
    "vhigh = 1.8\nt_ramp = 1e-05\nfinal_period_ns = nan\n",
])
def test_bad_info_fails(tmp_path, clean, info):
    run = run_script(tmp_path, wave_text(*clean), info)
    assert run.returncode != 0
    assert "glitches" not in run.stdout
