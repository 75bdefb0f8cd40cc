"""Tests of benches/enfall_post.py: glitches over a stop and a second wake, and en's offset from
the clk_ring edge as run."""
import bisect
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import enfall_post as ep  # noqa: E402
from macro_post import WaveError  # noqa: E402

V = 1.8
DT = 0.5e-9        # samples
EDGE = 0.1e-9      # edges inside a sample: the crossing is interpolated between samples
P = 125e-9
T_END = 16e-6
RING0 = 0.3e-6 + 0.25e-9    # the ring's rises: RING0 + k P (half a sample past a sample)
T_E = RING0 + 50 * P        # the edge en falls near: 6.5503 us


def level(t, edges, start=0.0):
    """Piecewise-linear logic level: edges is a sorted list of (time, new level)."""
    k = bisect.bisect_left(edges, (t, -1.0))        # edges at or after t
    v = edges[k - 1][1] if k else start
    if k and t < edges[k - 1][0] + EDGE:             # inside the last edge that began
        before = edges[k - 2][1] if k > 1 else start
        return before + (v - before) * (t - edges[k - 1][0]) / EDGE
    return v


def pulses(t0, t1, period=P, high=None):
    high = period / 2 if high is None else high
    out, t = [], t0
    while t + period <= t1:
        out += [(t, V), (t + high, 0.0)]
        t += period
    return out


def record(off, extra=()):
    """Wake 1: en at 1 us, clk_ok at 3 us; en falls at T_E + off; clk_ok falls 0.5 ns after the
    second ring edge after it, the last gated pulse rising on that edge; wake 2: en at 7.5 us,
    clk_ok at 9.5 us. clk_out is the ring's pulses while gated, delayed 0.3 ns."""
    t_stop = T_E + 2 * P
    ring = pulses(RING0, T_END)
    en = [(1e-6 - EDGE / 2, V), (T_E + off - EDGE / 2, 0.0), (7.5e-6, V)]
    ok = [(3e-6, V), (t_stop + 0.5e-9, 0.0), (9.5e-6, V)]
    gated = [(te + 0.3e-9, lv) for te, lv in ring
             if 3e-6 < te <= t_stop + P / 2 or te > 9.5e-6]
    clk = sorted(gated + list(extra))
    en, ok = sorted(en), sorted(ok)
    n = int(round(T_END / DT))
    t = [i * DT for i in range(n + 1)]
    return (t, [level(x, clk) for x in t], [level(x, ok) for x in t],
            [level(x, en) for x in t], [level(x, ring) for x in t])


@pytest.mark.parametrize("off", [-3e-9, -0.5e-9, 0.0, 1.5e-9, 3e-9])
def test_offset_known_answer_both_signs(off):
    f = ep.analyse(*record(off), V, P)
    assert f["en_off_ns"] == pytest.approx(off * 1e9, abs=0.02)
    assert f["glitches"] == 0
    assert f["f_tail_mhz"] == pytest.approx(8.0, rel=1e-4)


def test_pulse_between_the_stop_and_the_next_wake_is_a_glitch():
    f = ep.analyse(*record(1e-9, extra=[(7.0e-6, V), (7.0625e-6, 0.0)]), V, P)
    assert f["glitches"] == 1


def test_runt_at_the_stop_is_a_glitch():
    t, clk, ok, en, ring = record(1e-9)
    # the gate cut a pulse 5 ns after the ring's last gated edge rose: 1.0 V, never 0.9 vhigh
    t_cut = T_E + 3 * P
    clk = [max(v, 1.0) if t_cut < x < t_cut + 5e-9 else v for x, v in zip(t, clk)]
    assert ep.analyse(t, clk, ok, en, ring, V, P)["glitches"] == 1


def test_short_last_pulse_is_a_glitch():
    # the last pulse of the run cut to 20 ns (a third of the period is 41.7 ns)
    t, clk, ok, en, ring = record(1e-9)
    t_last = T_E + 2 * P + 0.3e-9
    clk = [0.0 if t_last + 20e-9 < x < t_last + P / 2 + 1e-9 else v for x, v in zip(t, clk)]
    assert ep.analyse(t, clk, ok, en, ring, V, P)["glitches"] == 1


def test_en_never_falling_is_an_error():
    t, clk, ok, en, ring = record(1e-9)
    with pytest.raises(WaveError, match="en never falls"):
        ep.analyse(t, clk, ok, [V] * len(t), ring, V, P)


def test_ring_never_rising_is_an_error():
    t, clk, ok, en, ring = record(1e-9)
    with pytest.raises(WaveError, match="clk_ring never rises"):
        ep.analyse(t, clk, ok, en, [0.0] * len(t), V, P)


HEADER = "time v(clk_out) v(clk_ok) v(en) v(xdut.clk_ring)"


def wave_text(rec):
    rows = [HEADER] + [" ".join(f"{x:.9e}" for x in row) for row in zip(*rec)]
    return "\n".join(rows) + "\n"


INFO = "vhigh = 1.8\nen_off_set = 1.5e-09\nfinal_period_ns = 125\n"


def run_script(tmp_path, wave, info=INFO):
    if wave is not None:
        (tmp_path / "enfall_wave.txt").write_text(wave)
    if info is not None:
        (tmp_path / "enfall_info.txt").write_text(info)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "enfall_post.py"),
                           str(tmp_path)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def text():
    return wave_text(record(1.5e-9))


def test_script_prints_figures(tmp_path, text):
    run = run_script(tmp_path, text)
    assert run.returncode == 0, run.stderr
    figs = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert int(figs["glitches"]) == 0
    assert float(figs["en_off_ns"]) == pytest.approx(1.5, abs=0.02)
    assert float(figs["en_off_set_ns"]) == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("mangle", [
    lambda s: None,
    lambda s: "",
    lambda s: s.replace(HEADER, "time v(clk_out) v(clk_ok) v(xdut.clk_ring) v(en)"),
    lambda s: s.replace(s.splitlines()[9], s.splitlines()[9] + " 0.0"),
    lambda s: s.replace(s.splitlines()[9], "x 0 0 0 0"),
    lambda s: "\n".join(s.splitlines()[:6200]) + "\n",           # cut at 3.1 us: no ten periods
])
def test_bad_wave_fails(tmp_path, text, mangle):
    run = run_script(tmp_path, mangle(text))
    assert run.returncode != 0
    assert "glitches" not in run.stdout


@pytest.mark.parametrize("info", [
    None,
    "vhigh = 1.8\nen_off_set = 1.5e-09\n",                              # no final period
    "vhigh = 1.8\nen_off = 1e-9\nfinal_period_ns = 125\n",             # an unknown name
    "vhigh = 1.8\nen_off_set = soon\nfinal_period_ns = 125\n",         # not a number
])
def test_bad_info_fails(tmp_path, text, info):
    run = run_script(tmp_path, text, info)
    assert run.returncode != 0
