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


# ---- one side alone sets the period ------------------------------------------------------

P = 125e-9
S_R, I_R = 4.8e-25, 2.6e-6      # rising side: its density and current
S_F, I_F = 1.1e-24, 2.7e-6      # falling side: S/I^2 1.9 times the rising side's


def one_sided(s_i, i_s, period):
    """The one-sided formula: one side's white current noise over the whole period."""
    return math.sqrt(s_i * period / 2) / i_s


def test_all_rising_equals_one_sided_formula():
    got = jp.stage_sigma(P, 1.0, 0.0, I_R, I_F, S_R, S_F)
    assert got == pytest.approx(one_sided(S_R, I_R, P), rel=1e-9)
    # 66.6 ps here: a factor of 2 in the variance (sqrt 2) or the ten-equal-transitions weighting
    # (half the period on each side) is caught
    assert got == pytest.approx(66.62e-12, rel=0.01)
    equal = jp.stage_sigma(P, 0.5, 0.5, I_R, I_F, S_R, S_F)
    assert not got == pytest.approx(equal, rel=0.05)


def test_all_falling_equals_one_sided_formula():
    got = jp.stage_sigma(P, 0.0, 1.0, I_R, I_F, S_R, S_F)
    assert got == pytest.approx(one_sided(S_F, I_F, P), rel=1e-9)


def test_rising_period_against_direct_simulation():
    # five rising ramps of P/5 each, 40 fF charged by I_R: the period's rms from a direct
    # simulation of the five crossings equals the weighted estimate within 10 %; sqrt 2 is caught
    cap = P / 5 * I_R / 0.9
    sims = [simulated_crossing_sigma(S_R * 1e2, I_R, cap, 0.9, trials=3000, seed=s)[0]
            for s in range(5)]
    # the five ramps are independent: variances add (noise scaled 100 in density: 10 in rms)
    sim = math.sqrt(sum(x * x for x in sims)) / 10
    got = jp.stage_sigma(P, 1.0, 0.0, I_R, I_F, S_R, S_F)
    assert got == pytest.approx(sim, rel=0.10)
    assert not got * math.sqrt(2) == pytest.approx(sim, rel=0.10)


def test_swapped_shares_are_caught():
    right = jp.stage_sigma(P, 0.9, 0.1, I_R, I_F, S_R, S_F)
    swapped = jp.stage_sigma(P, 0.1, 0.9, I_R, I_F, S_R, S_F)
    assert right == pytest.approx(math.sqrt(one_sided(S_R, I_R, P) ** 2 * 0.9
                                            + one_sided(S_F, I_F, P) ** 2 * 0.1), rel=1e-9)
    assert abs(swapped / right - 1) > 0.2
    # and the densities paired with the wrong currents
    crossed = jp.stage_sigma(P, 0.9, 0.1, I_R, I_F, S_F, S_R)
    assert abs(crossed / right - 1) > 0.2


def test_negative_share_weighs_nothing():
    assert jp.stage_sigma(P, 1.0, -0.01, I_R, I_F, S_R, S_F) == \
        pytest.approx(jp.stage_sigma(P, 1.0, 0.0, I_R, I_F, S_R, S_F), rel=1e-12)


def test_starve_flicker_known_answer():
    # all rising, 1e-4 rms relative current error in each stage, independent: P 1e-4 / sqrt 5
    got = jp.starve_flicker_sigma(P, 1.0, 0.0, 1e-4, 5e-4)
    assert got == pytest.approx(P * 1e-4 / math.sqrt(5), rel=1e-9)
    # the falling side's error counts with its share, squared
    both = jp.starve_flicker_sigma(P, 0.8, 0.2, 1e-4, 5e-4)
    assert both == pytest.approx(P / math.sqrt(5) * math.hypot(0.8e-4, 1e-4), rel=1e-9)


def test_restorer_two_edges():
    one = jp.transition_sigma(S_R, 1.5e-9, I_R)
    assert jp.restorer_sigma(S_R, 1.5e-9, I_R) == pytest.approx(math.sqrt(2) * one, rel=1e-12)


# ---- sensitivities and shares ---------------------------------------------------------------

def test_sensitivities_known_answer():
    s_p, s_n = 12.0, -1.5
    # the gate-line nudge also pulls vbn down through the vbn leg
    dvp1, dvn1, dvp2, dvn2 = 1.9e-3, -1.8e-3, 1e-6, 1.85e-3
    x1 = s_p * dvp1 + s_n * dvn1
    x2 = s_p * dvp2 + s_n * dvn2
    assert jp.solve_sensitivities(x1, dvp1, dvn1, x2, dvp2, dvn2) == \
        pytest.approx((12.0, -1.5), rel=1e-9)
    # the plain ratio would miss the vbn leg's part by 12 %
    assert x1 / dvp1 == pytest.approx(s_p * 1.118, rel=0.01)
    # the nudges read in the wrong windows give another answer
    swapped = jp.solve_sensitivities(x2, dvp1, dvn1, x1, dvp2, dvn2)
    assert swapped[1] != pytest.approx(-1.5, rel=0.1)


def test_sensitivities_need_two_independent_nudges():
    with pytest.raises(jp.TermsError):
        jp.solve_sensitivities(0.02, 2e-3, -2e-3, 0.01, 1e-3, -1e-3)


def test_shares_known_answer():
    # (gm/I) 12/V on both sides; s_p 12 means the rising side sets the whole period
    assert jp.shares(12.0, 0.0, 12.0, 12.0) == pytest.approx((1.0, 0.0))
    r, f = jp.shares(9.0, -3.0, 10.0, 12.0)
    assert (r, f) == pytest.approx((0.9, 0.25))


def test_weighted_bias_known_answer():
    s_p, s_n = 12.0, -1.5
    # one source moving gp by 3 and vbn by 4 (same sign: |X - Y| = 1): |12*3 - 1.5*4| = 30
    assert jp.weighted_bias(3.0, 4.0, 1.0, s_p, s_n) == pytest.approx(30.0, rel=1e-12)
    # opposite signs (|X - Y| = 7): |12*3 + 1.5*4| = 42
    assert jp.weighted_bias(3.0, 4.0, 7.0, s_p, s_n) == pytest.approx(42.0, rel=1e-12)
    # on gp alone: the gate line's sensitivity alone
    assert jp.weighted_bias(3.0, 0.0, 3.0, s_p, s_n) == pytest.approx(36.0, rel=1e-12)
    # |X - Y| larger than |X| + |Y| is no single source
    with pytest.raises(jp.TermsError):
        jp.weighted_bias(3.0, 4.0, 9.0, s_p, s_n)


# ---- waveforms ------------------------------------------------------------------------------

def test_rms_period_jitter_known_answer():
    rng = np.random.default_rng(3)
    sigma = 50e-12
    edges = np.arange(2000) * P + rng.standard_normal(2000) * sigma
    # independent edge errors: each period carries two
    assert jp.rms_period_jitter(edges) == pytest.approx(sigma * math.sqrt(2), rel=0.05)
    with pytest.raises(jp.TermsError):
        jp.rms_period_jitter(edges[:2])


def test_crossings_of_a_sine():
    t = np.arange(0, 1e-6, 1e-9)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / P)
    r = jp.crossings(t, v, 0.9, rising=True)
    f = jp.crossings(t, v, 0.9, rising=False)
    assert np.diff(r) == pytest.approx(np.full(len(r) - 1, P), rel=1e-6)
    assert f[0] == pytest.approx(P / 2, rel=1e-4)


# ---- the whole script on a synthetic run folder ---------------------------------------------

VDD = 1.8
SP_TRUE, SN_TRUE = 12.3, 0.1          # 1/V: the tt bench's figures
DVP, DVN1, DVN2 = 1.87e-3, -1.9e-3, 1.86e-3
I_MIR, I_NUDGE = 2.65e-6, 60e-9
TERMS = {"vdd": VDD, "i_mir": I_MIR, "i_rise": 2.63e-6, "i_fall": 2.66e-6, "i_rest": 2.63e-6,
         "i_nudge_p": I_NUDGE, "i_nudge_n": I_NUDGE, "f_noise": 8e6,
         "dv_dc_p": 1.86e-3, "dv_dc_n": 1.84e-3,
         "t_base0_a": 1.0e-6, "t_base0_b": 2.0e-6, "t_nudge_p_a": 2.4e-6, "t_nudge_p_b": 3.4e-6,
         "t_nudge_n_a": 3.8e-6, "t_nudge_n_b": 4.8e-6, "t_base1_a": 5.2e-6, "t_base1_b": 6.2e-6}
T_REST = 1.5e-9
MOS = "m.xan.xcore.xm{}.msky130_fd_pr__pfet_01v8"
POLY = "_r.xan.xref.xr1.rbody"


def synthetic_wave():
    t = np.arange(0, 6.3e-6, 0.5e-9)
    x = np.zeros_like(t)
    gp = np.full_like(t, 0.649)
    vbn = np.full_like(t, 0.688)
    on_p = (t >= 2.0e-6) & (t < 3.4e-6)
    on_n = (t >= 3.4e-6) & (t < 4.8e-6)
    gp[on_p] += DVP
    vbn[on_p] += DVN1
    vbn[on_n] += DVN2
    x = SP_TRUE * (gp - 0.649) + SN_TRUE * (vbn - 0.688)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(t) / (P * (1 + x[:-1])))))
    clk = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase)
    # restorer: inner leaves its rail (0.1 vdd) 10 ns after each clock edge, mid crosses half
    # the supply T_REST later
    frac = phase % 1.0
    inner = np.clip((frac * P - 10e-9) / 2e-9 + 0.1, 0, 1) * VDD * (frac < 0.5)
    mid = VDD * (1 - np.clip((frac * P - 10e-9 - T_REST) / 2e-9 + 0.5, 0, 1)) * (frac < 0.5) \
        + VDD * (frac >= 0.5)
    return t, {"v(clk_ring)": clk, "v(gp)": gp, "v(vbp)": gp, "v(vbn)": vbn,
               "v(xan.xrest.inner)": inner, "v(xan.xrest.mid)": mid}


def noise_lines(kind, gens, extra=()):
    """A noise run's file: the total, each generator, a device total and input-referred junk."""
    prefix = "onoise" if kind == "spot" else "onoise_total"
    total = math.sqrt(sum(v * v for v in gens.values()))
    lines = [f"frequency = 8e6"] if kind == "spot" else []
    lines.append(f"{'onoise_spectrum' if kind == 'spot' else 'onoise_total'} = {total!r}")
    lines.append(f"inoise_{'spectrum' if kind == 'spot' else 'total'} = inf")
    devices = {}
    for g, v in gens.items():
        lines.append(f"{prefix}{g} = {v!r}")
        dev = g.rsplit(".", 1)[0] if not g.endswith(("_thermal", "_1overf")) else g.rsplit("_", 1)[0]
        devices[dev] = devices.get(dev, 0.0) + v * v
    for dev, v2 in devices.items():
        lines.append(f"{prefix}{dev} = {math.sqrt(v2)!r}")
    lines.extend(extra)
    return "\n".join(lines) + "\n"


# stage and restorer: white 'id' and flicker '1overf' of the starve device
STAGE = {"rise_spot": ("spot", {"." + MOS.format("rps5") + ".id": 6.94e-13,
                                "." + MOS.format("rps5") + ".1overf": 3.9e-14}),
         "rise_band": ("band", {"." + MOS.format("rps5") + ".id": 1.38e-9,
                                "." + MOS.format("rps5") + ".1overf": 3.2e-10}),
         "fall_spot": ("spot", {"." + MOS.format("rns5") + ".id": 1.06e-12,
                                "." + MOS.format("rns5") + ".1overf": 7.6e-14}),
         "fall_band": ("band", {"." + MOS.format("rns5") + ".id": 2.1e-9,
                                "." + MOS.format("rns5") + ".1overf": 4.4e-10}),
         "rest_spot": ("spot", {"." + MOS.format("aps") + ".id": 6.9e-13,
                                "." + MOS.format("aps") + ".1overf": 3.9e-14})}
# bias: a reference device (white and flicker) moving gp and vbn the same way, a vbn-leg device
# on vbn alone, the poly resistor on both (opposite signs); rms over 1 kHz..f/2, volts
BIAS_X = {"." + MOS.format("p4") + ".id": 9e-6, "." + MOS.format("p4") + ".1overf": 3e-6,
          "." + MOS.format("nd") + ".id": 0.0, POLY + "_thermal": 5e-6, POLY + "_1overf": 0.0}
BIAS_Y = {"." + MOS.format("p4") + ".id": 8e-6, "." + MOS.format("p4") + ".1overf": 2e-6,
          "." + MOS.format("nd") + ".id": 4e-6, POLY + "_thermal": 2e-6, POLY + "_1overf": 0.0}
BIAS_D = {"." + MOS.format("p4") + ".id": 1e-6, "." + MOS.format("p4") + ".1overf": 1e-6,
          "." + MOS.format("nd") + ".id": 4e-6, POLY + "_thermal": 7e-6, POLY + "_1overf": 0.0}


def write_run(folder, terms=None, wave=None, noise=None, drop=None):
    terms = dict(TERMS if terms is None else terms)
    (folder / "jitter_terms.txt").write_text("".join(f"{k} = {v!r}\n" for k, v in terms.items()))
    t, cols = synthetic_wave() if wave is None else wave
    names = ["time"] + list(cols)
    data = np.column_stack([t] + list(cols.values()))
    np.savetxt(folder / "jitter_wave.txt", data, header=" ".join(names), comments="")
    files = {run: noise_lines(kind, gens) for run, (kind, gens) in STAGE.items()}
    files["bias_p"] = noise_lines("band", BIAS_X)
    files["bias_n"] = noise_lines("band", BIAS_Y)
    files["bias_d"] = noise_lines("band", BIAS_D)
    files.update(noise or {})
    for run, text in files.items():
        if run != drop:
            (folder / f"jitter_noise_{run}.txt").write_text(text)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "jitter_post.py"), str(folder)],
                          capture_output=True, text=True)


def figures_of(run):
    assert run.returncode == 0, run.stderr
    return {k: float(v) for k, v in (line.split(" = ") for line in run.stdout.splitlines())}


def expected():
    """The figures of the synthetic run, computed here from the formulas."""
    gm_i_p = I_NUDGE / (I_MIR * TERMS["dv_dc_p"])
    gm_i_n = I_NUDGE / (I_MIR * TERMS["dv_dc_n"])
    share_r, share_f = SP_TRUE / gm_i_p, -SN_TRUE / gm_i_n
    s_r = 6.94e-13 ** 2
    s_f = 1.06e-12 ** 2
    stage2 = P / 2 * (share_r * s_r / TERMS["i_rise"] ** 2 + max(share_f, 0) * s_f
                      / TERMS["i_fall"] ** 2)
    starve2 = P ** 2 / 5 * ((share_r * 3.2e-10 / TERMS["i_rise"]) ** 2
                            + (share_f * 4.4e-10 / TERMS["i_fall"]) ** 2)
    rest2 = 2 * 6.9e-13 ** 2 * T_REST / 2 / TERMS["i_rest"] ** 2
    # the reference device moves both lines the same way, the poly resistor opposite ways
    white2 = (SP_TRUE * 9e-6 + SN_TRUE * 8e-6) ** 2 + (SN_TRUE * 4e-6) ** 2 \
        + (SP_TRUE * 5e-6 - SN_TRUE * 2e-6) ** 2
    flick2 = (SP_TRUE * 3e-6 + SN_TRUE * 2e-6) ** 2
    terms = {"stage_term_ps": math.sqrt(stage2), "starve_flicker_ps": math.sqrt(starve2),
             "restorer_ps": math.sqrt(rest2), "bias_white_ps": P * math.sqrt(white2),
             "bias_flicker_ps": P * math.sqrt(flick2)}
    terms = {k: v * 1e12 for k, v in terms.items()}
    terms["period_jitter_ps"] = math.sqrt(sum(v * v for v in terms.values()))
    terms.update(share_rise=share_r, share_fall=share_f, sens_gp_per_v=SP_TRUE,
                 sens_vbn_per_v=SN_TRUE, f_osc_mhz=1e-6 / P, t_restorer_ns=T_REST * 1e9,
                 res_high_po_flicker_modelled=0)
    return terms


def test_script_known_answer(tmp_path):
    write_run(tmp_path)
    got = figures_of(run_post(tmp_path))
    for name, want in expected().items():
        assert got[name] == pytest.approx(want, rel=0.01, abs=1e-6), name
    # each term printed apart, in ps
    for name in ("stage_term_ps", "bias_white_ps", "bias_flicker_ps", "starve_flicker_ps",
                 "restorer_ps"):
        assert name in got


def test_script_says_when_poly_flicker_is_modelled(tmp_path):
    x = dict(BIAS_X, **{POLY + "_1overf": 1e-7})
    d = dict(BIAS_D, **{POLY + "_1overf": 1e-7})
    write_run(tmp_path, noise={"bias_p": noise_lines("band", x), "bias_d": noise_lines("band", d)})
    assert figures_of(run_post(tmp_path))["res_high_po_flicker_modelled"] == 1


def bad_cases():
    t, cols = synthetic_wave()
    no_mid = {k: v for k, v in cols.items() if k != "v(xan.xrest.mid)"}
    flat = dict(cols, **{"v(vbn)": np.full_like(t, 0.688)})
    # gp named wrong: the nudge moves a node that is not the diode's line
    astray = dict(cols, **{"v(vbp)": np.full_like(t, 0.649),
                           "v(clk_ring)": VDD / 2 + VDD / 2 * np.sin(2 * np.pi * t / P)})
    short = {k: v[t < 1.3e-6] for k, v in cols.items()}
    stage_off = dict(STAGE["rise_spot"][1])
    garbled = noise_lines("spot", stage_off).replace("onoise_spectrum = ", "onoise_spectrum = 2*")
    wrong_total = noise_lines("spot", stage_off).replace(
        f"onoise_spectrum = {math.sqrt(sum(v * v for v in stage_off.values()))!r}",
        "onoise_spectrum = 9e-13")
    no_poly = {k: v for k, v in BIAS_X.items() if not k.startswith(POLY)}
    swapped_windows = dict(TERMS, t_nudge_p_a=3.8e-6, t_nudge_p_b=4.8e-6, t_nudge_n_a=2.4e-6,
                           t_nudge_n_b=3.4e-6)
    return {
        "term missing": dict(terms={k: v for k, v in TERMS.items() if k != "i_fall"}),
        "term not a number": dict(terms=dict(TERMS, i_rise=float("nan"))),
        "negative current": dict(terms=dict(TERMS, i_rest=-2.6e-6)),
        "windows out of order": dict(terms=swapped_windows),
        "wave column missing": dict(wave=(t, no_mid)),
        "vbn nudge did not take": dict(wave=(t, flat)),
        "gate line astray": dict(wave=(t, astray)),
        "transient too short": dict(wave=(t[t < 1.3e-6], short)),
        "noise file missing": dict(drop="fall_band"),
        "garbled noise line": dict(noise={"rise_spot": garbled}),
        "generators do not give the total": dict(noise={"rise_spot": wrong_total}),
        "spot file where a band file belongs": dict(noise={"rise_band": noise_lines(
            "spot", STAGE["rise_band"][1])}),
        "bias runs list other generators": dict(noise={"bias_n": noise_lines(
            "band", {k: v for k, v in BIAS_Y.items() if "nd" not in k})}),
        "no poly resistor noise": dict(noise={"bias_p": noise_lines("band", no_poly),
                                              "bias_n": noise_lines("band", {
                                                  k: v for k, v in BIAS_Y.items()
                                                  if not k.startswith(POLY)}),
                                              "bias_d": noise_lines("band", {
                                                  k: v for k, v in BIAS_D.items()
                                                  if not k.startswith(POLY)})}),
    }


@pytest.mark.parametrize("case", list(bad_cases()))
def test_bad_input_fails(tmp_path, case):
    write_run(tmp_path, **bad_cases()[case])
    run = run_post(tmp_path)
    assert run.returncode != 0, case
    assert "period_jitter_ps" not in run.stdout


def test_missing_folder_fails(tmp_path):
    run = run_post(tmp_path / "nothing")
    assert run.returncode != 0
    assert "period_jitter_ps" not in run.stdout


# ---- the transient cross-check's measurement (benches/jitter_xcheck.py) ----------------------

import jitter_xcheck as jx  # noqa: E402

TRAN_TERMS = {"vdd": VDD, "code_8mhz": 21, "f_search": 8e6, "k_noise": 10, "t_hold": jx.T_HOLD,
              "t_meas": 1e-6, "s_rise": 4.8e-25, "s_fall": 1.1e-24, "s_rest_rise": 4.8e-25,
              "s_rest_fall": 1.1e-24, "i_rise": 2.6e-6, "i_fall": 2.7e-6, "g_p": 1e-7, "g_n": 1e-7}


def alternating_run(path, n, d):
    """clk_ring rising (ring_out falling) at periods P + d, P - d, ...: rms d sqrt(n / (n - 1))."""
    edges = [1.05e-6]
    for i in range(n):
        edges.append(edges[-1] + P + (d if i % 2 == 0 else -d))
    t, v = [0.0], [0.0]
    for e in edges:
        t += [e - 0.05e-9, e + 0.05e-9, e + P / 2 - 0.05e-9, e + P / 2 + 0.05e-9]
        v += [0.0, VDD, VDD, 0.0]
    v = np.array(v)
    np.savetxt(path, np.column_stack([t, v, VDD - v]), header="time v(clk_ring) v(ring_out)",
               comments="")
    return d * math.sqrt(n / (n - 1))


def test_transient_jitter_known_answer(tmp_path):
    (tmp_path / "jitter_tran_terms.txt").write_text(
        "".join(f"{k} = {v!r}\n" for k, v in TRAN_TERMS.items()))
    floor = alternating_run(tmp_path / "jitter_tran_floor.txt", 40, 20e-12)
    raw = alternating_run(tmp_path / "jitter_tran_wave.txt", 506, 700e-12)
    terms, got = jx.transient_figures(tmp_path)
    want = math.sqrt(raw ** 2 - floor ** 2) / 10
    for name in ("clk_ring", "ring_out"):
        assert got[name]["sigma"] == pytest.approx(want, rel=1e-3)
        assert got[name]["n"] == 506
        assert got[name]["f"] == pytest.approx(1 / P, rel=1e-6)
    # the scale k is applied once: a factor 10 off is caught
    assert not got["clk_ring"]["sigma"] == pytest.approx(want * 10, rel=0.5)


@pytest.mark.parametrize("case", ["too few periods", "floor not small", "other step",
                                  "term missing"])
def test_transient_bad_input_fails(tmp_path, case):
    terms = dict(TRAN_TERMS)
    if case == "other step":
        terms["t_hold"] = 2 * jx.T_HOLD
    if case == "term missing":
        del terms["k_noise"]
    (tmp_path / "jitter_tran_terms.txt").write_text(
        "".join(f"{k} = {v!r}\n" for k, v in terms.items()))
    alternating_run(tmp_path / "jitter_tran_floor.txt", 40,
                    500e-12 if case == "floor not small" else 20e-12)
    alternating_run(tmp_path / "jitter_tran_wave.txt", 300 if case == "too few periods" else 506,
                    700e-12)
    with pytest.raises(jp.TermsError):
        jx.transient_figures(tmp_path)


def test_noise_files_fixed_seed(tmp_path):
    jx.noise_files(tmp_path, t_end=1e-6, count=2)
    a = np.loadtxt(tmp_path / "jitter_tran_u1.txt")
    b = np.loadtxt(tmp_path / "jitter_tran_u2.txt")
    assert a[1, 0] - a[0, 0] == pytest.approx(jx.T_HOLD)
    assert np.all(a[a[:, 0] < 0.2e-6, 1] == 0)          # off until 0.2 us
    assert not np.allclose(a[:, 1], b[:, 1])             # one sequence a source
    jx.noise_files(tmp_path, t_end=1e-6, count=1)
    assert np.array_equal(np.loadtxt(tmp_path / "jitter_tran_u1.txt"), a)   # the same seed
