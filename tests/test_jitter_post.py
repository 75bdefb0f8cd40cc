"""Tests of benches/jitter_post.py, the jitter bench's arithmetic."""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import jitter_post as jp  # noqa: E402

KT4 = 4 * 1.380649e-23 * 300.15


def simulated_crossing_sigma(s_i, i_s, cap, v_trip, trials=4000, steps=400, seed=7):
    """A node of cap charged from 0 by i_s plus white noise of one-sided density s_i:
    rms of the time it first reaches v_trip, by direct simulation (fixed seed)."""
    rng = np.random.default_rng(seed)
    t_d = cap * v_trip / i_s
    dt = 2 * t_d / steps
    # white noise of one-sided density S sampled at dt has variance S / (2 dt)
    noise = rng.standard_normal((trials, steps)) * math.sqrt(s_i / (2 * dt))
    v = np.cumsum((i_s + noise) * dt, axis=1) / cap
    first = np.argmax(v >= v_trip, axis=1)
    assert np.all(v[np.arange(trials), first] >= v_trip)
    return float(np.std(first * dt)), t_d


def test_known_noise_current_into_40ff():
    # 2.8 uA into 40 fF to 0.9 V: t_d = 12.9 ns. A noise current of 1e-23 A^2/Hz.
    s_i, i_s, cap = 1e-23, 2.8e-6, 40e-15
    sim, t_d = simulated_crossing_sigma(s_i, i_s, cap, 0.9)
    calc = jp.transition_sigma(s_i, t_d, i_s)
    assert calc == pytest.approx(sim, rel=0.10)
    # a factor of 2 in the density (a two-sided slip) is caught by the same 10 %
    assert not calc * math.sqrt(2) == pytest.approx(sim, rel=0.10)
    assert not calc / math.sqrt(2) == pytest.approx(sim, rel=0.10)


def test_known_answer_thermal_noise():
    # 4kT/R of a 1 Mohm resistor, 1 uA, 10 ns: sqrt(1.657e-26 * 1e-8 / 2) / 1e-6 = 9.10 ps
    s_i = KT4 / 1e6
    assert jp.transition_sigma(s_i, 10e-9, 1e-6) == pytest.approx(9.10e-12, rel=0.01)


def test_period_sums_ten_transitions_and_both_terms():
    f = 8e6
    period = 1 / f
    terms = {"f_osc": f, "i_rise": 2e-6, "i_fall": 3e-6, "s_rise": 4e-24, "s_fall": 9e-24,
             "bias_rel": 1e-3}
    total, st, bi = jp.period_jitter(terms)
    t_d = period / 10
    want_st = math.sqrt(5 * (4e-24 * t_d / 2 / 4e-12 + 9e-24 * t_d / 2 / 9e-12))
    assert st == pytest.approx(want_st, rel=1e-9)
    assert bi == pytest.approx(125e-12, rel=1e-9)
    assert total == pytest.approx(math.hypot(want_st, 125e-12), rel=1e-9)
    # rise and fall swapped with their own currents: the same answer; swapped against the
    # currents: a different one (the density is not paired with the wrong current)
    swapped = dict(terms, i_rise=3e-6, i_fall=2e-6, s_rise=9e-24, s_fall=4e-24)
    assert jp.period_jitter(swapped)[1] == pytest.approx(st, rel=1e-12)
    crossed = dict(terms, s_rise=9e-24, s_fall=4e-24)
    assert jp.period_jitter(crossed)[1] != pytest.approx(st, rel=1e-3)


def write(tmp_path, text):
    (tmp_path / "jitter_terms.txt").write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "jitter_post.py"),
                           str(tmp_path)], capture_output=True, text=True)


GOOD = ("f_osc = 8e6\ni_rise = 2.8e-6\ni_fall = 2.8e-6\ns_rise = 1e-23\ns_fall = 1e-23\n"
        "bias_rel = 5e-4\n")


def test_script_prints_figures(tmp_path):
    run = write(tmp_path, GOOD)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    total, st, bi = jp.period_jitter(jp.read_terms(tmp_path / "jitter_terms.txt"))
    assert float(figures["period_jitter_ps"]) == pytest.approx(total * 1e12, abs=0.01)
    assert float(figures["bias_term_ps"]) == pytest.approx(62.5, abs=0.01)


@pytest.mark.parametrize("text", [
    "",                                             # empty
    GOOD.replace("bias_rel = 5e-4\n", ""),          # a term missing
    GOOD.replace("s_fall = 1e-23", "s_fall = nan"),  # not finite
    GOOD.replace("i_rise = 2.8e-6", "i_rise = -2.8e-6"),  # negative current
    GOOD.replace("f_osc = 8e6", "f_osc = 8 MHz"),   # garbled number
    GOOD + "s_total = 3\n",                          # an unknown line
])
def test_bad_input_fails(tmp_path, text):
    run = write(tmp_path, text)
    assert run.returncode != 0
    assert "period_jitter_ps" not in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "jitter_post.py"),
                          str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
