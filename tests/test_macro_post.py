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
VBP = 0.7          # settled diode level (V)
OPEN = 1.0e-6      # filt rises this long after clk_ok
P = 125e-9         # the synthetic clock's period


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


def build(wakes, t_end, period=P, extra=(), res=None, step=None, dv=0.0, open_after=OPEN):
    """wakes: list of (t_en_up, t_ok, t_en_dn or None); the clock is gated from t_ok + 10 ns;
    filt rises open_after after t_ok (if the wake lasts that long) and falls with clk_ok.
    Per wake, vbpf sits res[k] above VBP from clk_ok to the opening and res[k] + step[k] after
    it; vbp sits dv below vbpf before the opening and at VBP after it."""
    res = res or [0.0] * len(wakes)
    step = step or [0.0] * len(wakes)
    en, ok, clk, filt, spans = [], [], [], [], []
    for (up, t_ok, dn), r, st in zip(wakes, res, step):
        stop = dn if dn is not None else t_end
        en.append((up, V))
        ok.append((t_ok, V))
        clk += clock(t_ok + 10e-9, stop + 30e-9, period)
        t_open = t_ok + open_after
        if t_open < stop:
            filt.append((t_open, V))
        spans.append((t_ok, t_open, stop, r, st))
        if dn is not None:
            en.append((dn, 0.0))
            ok.append((dn + 250e-9, 0.0))
            filt.append((dn + 250e-9, 0.0))
    clk = sorted(clk + list(extra))
    n = int(t_end / DT)
    t = [i * DT for i in range(n + 1)]

    def biases(x):
        for t_ok, t_open, stop, r, st in spans:
            if t_ok <= x < t_open:
                return VBP + r, VBP + r - dv
            if t_open <= x < stop:
                return VBP + r + st, VBP
        return VBP, VBP

    vbpf = [biases(x)[0] for x in t]
    vbp = [biases(x)[1] for x in t]
    return (t, [level(x, clk) for x in t], [level(x, ok) for x in t], [level(x, en) for x in t],
            [level(x, filt) for x in t], vbpf, vbp)


def run(wave, final=P):
    return mp.analyse(*wave, V, final, VBP)


def test_clean_run_known_answers():
    wakes = [(0.2e-6, 3.0e-6, 8e-6), (10e-6, 12.5e-6, None)]
    f = run(build(wakes, 16e-6, res=[30e-6, -20e-6], step=[10e-6, -4e-6], dv=5e-6))
    assert f["f_out_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert f["f_tail_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert f["duty_pct"] == pytest.approx(50, abs=0.5)
    assert f["glitches"] == 0
    assert f["period_err_pct"] < 0.1
    # wake 1: 2.8 us to clk_ok, first edge 10 ns later (plus half an edge); wake 2: 2.5 us
    assert f["wake_us"] == pytest.approx(2.8 + 0.0101, abs=2e-3)
    assert f["gated_periods"] > 50
    assert f["filt_openings"] == 2
    assert f["filt_res_open_uv"] == pytest.approx(30, abs=0.5)
    assert f["filt_dv_open_uv"] == pytest.approx(5, abs=0.5)
    assert f["filt_step_open_uv"] == pytest.approx(10, abs=0.5)
    # the last wake's clock runs from 12.51 us to 16 us: 27 periods after its opening at 13.5 us
    assert f["filt_late_periods"] == pytest.approx(19, abs=1)


def test_final_is_the_settled_period_not_the_tail():
    # the record runs at 125 ns; the settled run says 128 ns: every gated period is 2.34 % short
    wakes = [(0.2e-6, 3.0e-6, None)]
    f = run(build(wakes, 8e-6), final=128e-9)
    assert f["f_out_mhz"] == pytest.approx(1e3 / 128, rel=1e-4)
    assert f["f_tail_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert f["period_err_pct"] == pytest.approx(100 * (1 - 125 / 128), abs=0.02)
    f = run(build(wakes, 8e-6), final=122e-9)
    assert f["period_err_pct"] == pytest.approx(100 * (125 / 122 - 1), abs=0.02)


def test_longest_wake_in_both_orders():
    a = run(build([(0.2e-6, 4.2e-6, 8e-6), (10e-6, 11.5e-6, None)], 16e-6))
    b = run(build([(0.2e-6, 1.7e-6, 8e-6), (10e-6, 14.0e-6, None)], 18e-6))
    assert a["wake_us"] == pytest.approx(4.0 + 0.0101, abs=2e-3)
    assert b["wake_us"] == pytest.approx(4.0 + 0.0101, abs=2e-3)


def test_worst_filter_residual_and_step_in_both_orders_with_their_sign():
    wakes = [(0.2e-6, 3.0e-6, 8e-6), (10e-6, 12.5e-6, None)]
    a = run(build(wakes, 16e-6, res=[50e-6, -80e-6], step=[-60e-6, 20e-6], dv=-3e-6))
    b = run(build(wakes, 16e-6, res=[-80e-6, 50e-6], step=[20e-6, -60e-6], dv=-3e-6))
    assert a["filt_res_open_uv"] == pytest.approx(-80, abs=0.5)
    assert b["filt_res_open_uv"] == pytest.approx(-80, abs=0.5)
    assert a["filt_step_open_uv"] == pytest.approx(-60, abs=0.5)
    assert b["filt_step_open_uv"] == pytest.approx(-60, abs=0.5)
    assert a["filt_dv_open_uv"] == pytest.approx(-3, abs=0.5)


def test_an_opening_cut_off_by_en_gives_no_step_but_its_residual():
    # the first wake's filter opens 0.1 us before en falls: less than a period after it
    wakes = [(0.2e-6, 3.0e-6, 3.0e-6 + OPEN + 0.1e-6), (10e-6, 12.5e-6, None)]
    a = run(build(wakes, 16e-6, res=[-80e-6, 50e-6], step=[-60e-6, 20e-6]))
    b = run(build(wakes, 16e-6, res=[50e-6, -80e-6], step=[-60e-6, 20e-6]))
    assert a["filt_openings"] == 2
    assert a["filt_res_open_uv"] == pytest.approx(-80, abs=0.5)
    assert b["filt_res_open_uv"] == pytest.approx(-80, abs=0.5)
    assert a["filt_step_open_uv"] == pytest.approx(20, abs=0.5)
    # the last wake's opening cut off the same way still fails
    with pytest.raises(mp.WaveError):
        run(build([(0.2e-6, 3.0e-6, None)], 3.0e-6 + 2e-6 + 0.1e-6, open_after=2e-6))


def test_a_wake_stopped_before_its_opening_is_judged():
    # the middle wake stops 0.5 us after clk_ok, before filt; its gated periods still count
    wakes = [(0.2e-6, 3.0e-6, 8e-6), (9e-6, 11e-6, 11.5e-6), (12.5e-6, 14.5e-6, None)]
    f = run(build(wakes, 19e-6))
    assert f["filt_openings"] == 2
    assert f["glitches"] == 0


def test_filter_opening_rules():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, clk, ok, en, filt, vbpf, vbp = build(wakes, 8e-6)
    # never opened in a wake that raised clk_ok
    with pytest.raises(mp.WaveError):
        mp.analyse(t, clk, ok, en, [0.0] * len(t), vbpf, vbp, V, P, VBP)
    # opened before clk_ok
    early = [V if x > 2.0e-6 else 0.0 for x in t]
    with pytest.raises(mp.WaveError):
        mp.analyse(t, clk, ok, en, early, vbpf, vbp, V, P, VBP)
    # opened twice
    twice = [0.0 if 4.5e-6 < x < 5.0e-6 else v for x, v in zip(t, filt)]
    with pytest.raises(mp.WaveError):
        mp.analyse(t, clk, ok, en, twice, vbpf, vbp, V, P, VBP)
    # still high when the next wake begins
    two = build([(0.2e-6, 3.0e-6, 8e-6), (10e-6, 12.5e-6, None)], 16e-6)
    held = [V if 4.0e-6 < x < 10.5e-6 else v for x, v in zip(two[0], two[4])]
    with pytest.raises(mp.WaveError):
        mp.analyse(*two[:4], held, *two[5:], V, P, VBP)
    # the last wake never opens
    with pytest.raises(mp.WaveError):
        run(build([(0.2e-6, 3.0e-6, None)], 8e-6, open_after=6e-6))


def test_duty_is_high_time_not_low_time():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, clk, ok, en, filt, vbpf, vbp = build(wakes, 8e-6)
    edges = clock(3.01e-6, 8e-6, P, duty=0.3)
    clk30 = [level(x, edges) for x in t]
    f = mp.analyse(t, clk30, ok, en, filt, vbpf, vbp, V, P, VBP)
    assert f["duty_pct"] == pytest.approx(30, abs=0.5)


def test_pulse_before_clk_ok_is_a_glitch():
    wakes = [(0.2e-6, 3.0e-6, None)]
    assert run(build(wakes, 8e-6, extra=[(1.0e-6, V), (1.06e-6, 0.0)]))["glitches"] == 1


def test_runt_and_short_pulse_are_glitches():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, clk, ok, en, filt, vbpf, vbp = build(wakes, 8e-6)
    # a 10 ns runt to 0.5 V after the run has settled, inside a low phase
    runt = [v if not (5.09e-6 < x < 5.10e-6) else max(v, 0.5) for x, v in zip(t, clk)]
    assert mp.analyse(t, runt, ok, en, filt, vbpf, vbp, V, P, VBP)["glitches"] == 1
    # a full-swing 20 ns pulse inside a low phase: short high and two short lows
    short = [v if not (5.09e-6 < x < 5.11e-6) else V for x, v in zip(t, clk)]
    assert mp.analyse(t, short, ok, en, filt, vbpf, vbp, V, P, VBP)["glitches"] >= 1


def test_period_error_both_signs():
    wakes = [(0.2e-6, 3.0e-6, None)]
    t, _, ok, en, filt, vbpf, vbp = build(wakes, 8e-6)
    for first in (135e-9, 115e-9):          # the first gated period 8 % long, then 8 % short
        edges = [(3.01e-6, V), (3.01e-6 + first / 2, 0.0)]
        edges += clock(3.01e-6 + first, 8e-6, P)
        clk = [level(x, edges) for x in t]
        f = mp.analyse(t, clk, ok, en, filt, vbpf, vbp, V, P, VBP)
        assert f["period_err_pct"] == pytest.approx(8, abs=0.2)


def test_wake_without_clk_ok_counts_whole_window():
    wakes = [(0.2e-6, 3.0e-6, 6e-6), (7e-6, 9e-6, None)]
    t, clk, ok, en, filt, vbpf, vbp = build(wakes, 14e-6)
    ok2 = [v if not (3.0e-6 <= x < 6.3e-6) else 0.0 for x, v in zip(t, ok)]
    clk2 = [v if not (x < 6.5e-6) else 0.0 for x, v in zip(t, clk)]
    filt2 = [v if not (x < 6.5e-6) else 0.0 for x, v in zip(t, filt)]
    f = mp.analyse(t, clk2, ok2, en, filt2, vbpf, vbp, V, P, VBP)
    assert f["wake_us"] == pytest.approx(5.8, abs=1e-2)


INFO = "vhigh = 1.8\nfinal_period_ns = 125\nvbp_settled = 0.7\n"


def write(tmp_path, wave, info=INFO):
    (tmp_path / "macro_wave.txt").write_text(wave)
    (tmp_path / "macro_info.txt").write_text(info)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "macro_post.py"),
                           str(tmp_path)], capture_output=True, text=True)


HEADER = "time v(clk_out) v(clk_ok) v(en) v(xdut.filt) v(xdut.xan.vbpf) v(xdut.vbp)"


def wave_text(cols):
    rows = [HEADER]
    rows += [" ".join(f"{c:.6e}" for c in row) for row in zip(*cols)]
    return "\n".join(rows) + "\n"


def test_script_prints_figures(tmp_path):
    cols = build([(0.2e-6, 3.0e-6, None)], 6e-6, res=[40e-6])
    run_ = write(tmp_path, wave_text(cols), INFO.replace("125", "128"))
    assert run_.returncode == 0, run_.stderr
    figs = dict(line.split(" = ") for line in run_.stdout.splitlines())
    assert float(figs["f_out_mhz"]) == pytest.approx(1e3 / 128, rel=1e-3)
    assert float(figs["f_tail_mhz"]) == pytest.approx(8.0, rel=1e-3)
    assert int(figs["glitches"]) == 0
    assert float(figs["filt_res_open_uv"]) == pytest.approx(40, abs=1)


@pytest.mark.parametrize("mangle", [
    lambda s: "",                                              # empty
    lambda s: s.replace("v(clk_ok) ", ""),                     # a column's name missing
    lambda s: s.replace("v(clk_out) v(clk_ok)", "v(clk_ok) v(clk_out)"),   # swapped columns
    lambda s: s.replace(s.splitlines()[5], s.splitlines()[5] + " 0.0"),   # extra column
    lambda s: s.replace(s.splitlines()[5], "1e-9 0.0 nan 0.0 0 0.7 0.7"),  # not finite
    lambda s: s.replace(s.splitlines()[7], "x 0 0 0 0 0.7 0.7"),           # garbled
    lambda s: "\n".join(s.splitlines()[:2000]) + "\n",          # too short: no final period
])
def test_bad_wave_fails(tmp_path, mangle):
    cols = build([(0.2e-6, 3.0e-6, None)], 6e-6)
    run_ = write(tmp_path, mangle(wave_text(cols)))
    assert run_.returncode != 0
    assert "f_out_mhz" not in run_.stdout


@pytest.mark.parametrize("info", [
    "", "vhigh = fast\n", "vdd = 1.8\n", "vhigh = 0\n",
    "vhigh = 1.8\nvbp_settled = 0.7\n",                          # no settled period
    "vhigh = 1.8\nfinal_period_ns = 125\n",                      # no settled diode level
    INFO + "final_period_ns = 126\n",                            # given twice
    INFO.replace("125", "nan"),                                  # not finite
    INFO.replace("125", "0.125"),                                # in us, not ns
])
def test_bad_info_fails(tmp_path, info):
    cols = build([(0.2e-6, 3.0e-6, None)], 6e-6)
    run_ = write(tmp_path, wave_text(cols), info)
    assert run_.returncode != 0
