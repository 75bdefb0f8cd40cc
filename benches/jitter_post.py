#!/usr/bin/env python3
"""Period jitter of the ring, an estimate from .noise (the jitter bench's arithmetic).

Hand-written. The jitter deck (benches/jitter.sp) writes in its run folder ($SIGNOFF_DIR):
  jitter_terms.txt   'name = value' a line, SI units (TERMS below)
  jitter_wave.txt    the corner transient: time and the nodes of WAVE_COLUMNS (wrdata, one scale)
  jitter_noise_*.txt every vector of one .noise run ('name = value', ngspice's print all), with
                     each noise generator's contribution (NOISE_RUNS below)
This script prints the figures in ps (and the measurements behind them).

Shares and sensitivities (from the transient). The base period P is the mean over the whole
periods of clk_ring in the base windows; a nudge window's period and node voltages are compared
with the base interpolated in time between the two base windows. With x = dP/P:
    x = s_p dV(gp) + s_n dV(vbn)                       (both nudges: two equations)
gives the sensitivities s_p, s_n (1/V). Each side's starve devices have the gm/I of that side's
diode, which carries the mirror current at the same gate voltage (vbp's PMOS diode; vbn's NMOS
diode, fed by the vbn leg's copy of it): i_nudge / (i_mir dv_dc), with dv_dc the diode node's
shift for i_nudge in an operating point. A side's share of the period is the period's relative
change for a relative change of its current:  share_rise = s_p / (gm/I)_p,
share_fall = -s_n / (gm/I)_n.

Stage (white noise of each transition on its own). A node driven by I through a white noise
current of one-sided density S over the time t that this current sets moves its crossing by
    sigma_t^2 = S t / (2 I^2)
(the charge noise of a white current over t has variance S t / 2). Each side's five transitions
share that side's part of the period, so
    sigma_stage^2 = P/2 (w_r S_r / I_r^2 + w_f S_f / I_f^2),   w = max(share, 0)
with S the held-bias densities at f_osc less their flicker generators.
Starve flicker: each stage's own current modulates only its own ramps (t_k = share P / 5), the
five independent:  sigma^2 = P^2/5 (share_r^2 r_r^2 + share_f^2 r_f^2), r = flicker rms of the
held-bias current from 1 kHz to f_osc/2 over its current.
Bias: per generator g, from the rms of v(gp), v(vbn) and v(gp) - v(vbn) over 1 kHz..f_osc/2,
    |s_p X_g + s_n Y_g|^2 = s_p^2 X_g^2 + s_n^2 Y_g^2 + s_p s_n (X_g^2 + Y_g^2 - D_g^2)
summed over the white generators and over the flicker (1overf) ones apart; sigma = P rms.
The kit's res_high_po has no flicker model (its 1overf generators are zero), so the poly
resistors' flicker is not in the bias term; res_high_po_flicker_modelled says whether the run
saw any.
Restorer: its starved first stage's PMOS side charges the inner node through t_rest (the inner
node leaving its low rail to the next inverter's output crossing mid-rail); both rising edges of
a period are independent:  sigma^2 = 2 S t_rest / (2 I^2).
The terms are independent: sigma_P^2 is the sum of their squares.
"""
import math
import os
import sys

STAGES = 5
TERMS = ("vdd", "i_mir", "i_rise", "i_fall", "i_rest", "i_nudge_p", "i_nudge_n", "f_noise",
         "dv_dc_p", "dv_dc_n", "t_base0_a", "t_base0_b", "t_nudge_p_a", "t_nudge_p_b", "t_nudge_n_a", "t_nudge_n_b",
         "t_base1_a", "t_base1_b")
WAVE_COLUMNS = ("v(clk_ring)", "v(gp)", "v(vbp)", "v(vbn)", "v(xan.xrest.inner)",
                "v(xan.xrest.mid)")
# run (file jitter_noise_<run>.txt): "spot" (densities at f_osc) or "band" (integrated rms)
NOISE_RUNS = {"rise_spot": "spot", "rise_band": "band", "fall_spot": "spot", "fall_band": "band",
              "rest_spot": "spot", "bias_p": "band", "bias_n": "band", "bias_d": "band"}
# BSIM4's noise generators as ngspice names them (name ends .<gen>); resistors end _thermal or
# _1overf. Anything else under an onoise name is a device's total (the sum of its generators).
MOS_GENERATORS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd",
                  "rg", "rs")
MIN_PERIODS = 3          # whole periods a window must hold
MIN_NUDGE_V = 0.2e-3     # a nudge that moves its node less than this did not take
MAX_DRIFT = 5e-3         # base period drift between the base windows (not settled above it)
# plausible shares: outside these a nudge or window was misread (not a design figure). Both
# currents scaled together scale the period nearly as 1/I, so the shares sum to about 1: 0.92-1.05
# at tt, ss_cold and ss_cold_hi, 1.22 at ff_hot (signoff sim jitter, schematic).
SHARE_RISE = (0.3, 1.5)
SHARE_FALL = (-0.2, 1.0)
SHARE_SUM = (0.7, 1.5)
LEAF_SUM_TOL = 0.01      # the generators' root-sum-square must give the total within this


class TermsError(ValueError):
    """The deck's terms are missing, garbled or out of physical range."""


# ---------------------------------------------------------------------------------------------
# the arithmetic

def transition_sigma(s_i, t_d, i_s):
    """rms time error of one transition: white current noise s_i (A^2/Hz) over t_d (s)."""
    return math.sqrt(s_i * t_d / 2.0) / i_s


def stage_sigma(period, share_rise, share_fall, i_rise, i_fall, s_rise, s_fall, stages=STAGES):
    """rms period error from the stages' own white noise: each side's five transitions over
    that side's share of the period, every transition independent."""
    var = 0.0
    for share, s_i, i_s in ((share_rise, s_rise, i_rise), (share_fall, s_fall, i_fall)):
        t_k = max(share, 0.0) * period / stages
        var += stages * transition_sigma(s_i, t_k, i_s) ** 2
    return math.sqrt(var)


def starve_flicker_sigma(period, share_rise, share_fall, rel_rise, rel_fall, stages=STAGES):
    """rms period error from each stage's own slow current error (rel: rms relative current,
    independent from stage to stage), over the share of the period that each side sets."""
    var = stages * ((share_rise * period / stages * rel_rise) ** 2
                    + (share_fall * period / stages * rel_fall) ** 2)
    return math.sqrt(var)


def restorer_sigma(s_i, t_rest, i_s):
    """rms period error of clk_ring's rising edges from the restorer's starved stage: two
    independent edges a period."""
    return math.sqrt(2.0) * transition_sigma(s_i, t_rest, i_s)


def solve_sensitivities(x_p, dvp_p, dvn_p, x_n, dvp_n, dvn_n):
    """Period sensitivities (s_p, s_n) in 1/V from two nudges: x = s_p dV(gp) + s_n dV(vbn)."""
    det = dvp_p * dvn_n - dvn_p * dvp_n
    scale = abs(dvp_p * dvn_n) + abs(dvn_p * dvp_n)
    if scale == 0 or abs(det) < 1e-3 * scale:
        raise TermsError("the two nudges do not separate the gate line from vbn")
    s_p = (x_p * dvn_n - dvn_p * x_n) / det
    s_n = (dvp_p * x_n - x_p * dvp_n) / det
    return s_p, s_n


def shares(s_p, s_n, gm_i_p, gm_i_n):
    """Each side's share of the period from the sensitivities and the sides' gm/I (1/V)."""
    return s_p / gm_i_p, -s_n / gm_i_n


def weighted_bias(x, y, d, s_p, s_n, floor=0.0):
    """rms of s_p X + s_n Y from the rms of X, Y and X - Y of one noise generator (or their
    squares' sums): the cross term from the difference. A single source keeps |X - Y| between
    ||X| - |Y|| and |X| + |Y|, within 1 % (the runs' integration) and floor (a run's numerical
    floor, for the generators that don't count)."""
    tol = 0.01 * (x + y) + floor
    if not abs(x - y) - tol <= d <= x + y + tol:
        raise TermsError(f"bias generator with |X| {x}, |Y| {y}, |X-Y| {d}: not one source")
    sq = (s_p * x) ** 2 + (s_n * y) ** 2 + s_p * s_n * (x * x + y * y - d * d)
    return math.sqrt(max(sq, 0.0))


# ---------------------------------------------------------------------------------------------
# reading

def read_pairs(path, allow_nonfinite=False):
    """'name = number' lines into a dict; every line must parse."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise TermsError(f"cannot read {path}: {err}") from err
    pairs = {}
    for line in lines:
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or not name or " " in name:
            raise TermsError(f"unparsed line in {path}: {line!r}")
        try:
            v = float(value)
        except ValueError as err:
            raise TermsError(f"not a number in {path}: {line!r}") from err
        if not allow_nonfinite and not math.isfinite(v):
            raise TermsError(f"{name} = {v} in {path} is not finite")
        if name in pairs:
            raise TermsError(f"{name} twice in {path}")
        pairs[name] = v
    return pairs


def read_terms(path):
    terms = read_pairs(path)
    unknown = [n for n in terms if n not in TERMS]
    if unknown:
        raise TermsError(f"{path}: unknown terms {', '.join(unknown)}")
    missing = [n for n in TERMS if n not in terms]
    if missing:
        raise TermsError(f"{path} lacks {', '.join(missing)}")
    for name in TERMS:
        if terms[name] <= 0:
            raise TermsError(f"{name} = {terms[name]} is not a positive number")
    order = [terms[n] for n in ("t_base0_a", "t_base0_b", "t_nudge_p_a", "t_nudge_p_b",
                                "t_nudge_n_a", "t_nudge_n_b", "t_base1_a", "t_base1_b")]
    if any(b <= a for a, b in zip(order, order[1:])):
        raise TermsError("the windows are not in time order")
    return terms


def read_noise(path, kind):
    """One .noise run: (total rms, {generator: rms}) for the output; total is a density
    (V/sqrt(Hz)) for a spot run, an integral (V rms) for a band run."""
    pairs = read_pairs(path, allow_nonfinite=True)
    prefix = "onoise" if kind == "spot" else "onoise_total"
    total_name = "onoise_spectrum" if kind == "spot" else "onoise_total"
    if total_name not in pairs:
        raise TermsError(f"{path} has no {total_name}: not a {kind} run")
    total = pairs[total_name]
    gens = {}
    for name, v in pairs.items():
        if not name.startswith(prefix) or name == total_name:
            continue
        if kind == "spot" and name.startswith("onoise_total"):
            raise TermsError(f"{path} mixes integrated and spot vectors")
        if not math.isfinite(v) or v < 0:
            raise TermsError(f"{name} = {v} in {path}")
        rest = name[len(prefix):]
        if rest.endswith("_thermal") or rest.endswith("_1overf") \
                or rest.rsplit(".", 1)[-1] in MOS_GENERATORS:
            gens[rest] = v
    if not math.isfinite(total) or total <= 0:
        raise TermsError(f"{total_name} = {total} in {path}")
    if not gens:
        raise TermsError(f"{path} lists no noise generators (run without a summary?)")
    leaf = math.sqrt(sum(v * v for v in gens.values()))
    if abs(leaf / total - 1) > LEAF_SUM_TOL:
        raise TermsError(f"{path}: its generators give {leaf:.4g}, its total {total:.4g}")
    return total, gens


def is_flicker(gen):
    return gen.endswith("1overf")


def is_poly(gen):
    """A generator of the kit's res_high_po (its body and head resistors)."""
    return gen.rsplit(".", 1)[-1].split("_")[0] in ("rbody", "rhead") and gen.startswith("_r.")


def flicker_rms(gens):
    return math.sqrt(sum(v * v for g, v in gens.items() if is_flicker(g)))


def white_density(total, gens):
    """A spot run's density less its flicker generators (A^2/Hz or V^2/Hz)."""
    return total * total - flicker_rms(gens) ** 2


def read_wave(path, columns=WAVE_COLUMNS):
    """wrdata with one scale and vector names: {column: list}, time first."""
    try:
        with open(path) as fh:
            header = fh.readline().split()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as err:
        raise TermsError(f"cannot read {path}: {err}") from err
    if not header or header[0] != "time" or any(len(r) != len(header) for r in rows):
        raise TermsError(f"{path}: its rows do not match its header {header}")
    try:
        data = [[float(x) for x in r] for r in rows]
    except ValueError as err:
        raise TermsError(f"{path}: {err}") from err
    cols = {name: [r[i] for r in data] for i, name in enumerate(header)}
    missing = [c for c in columns if c not in cols]
    if missing:
        raise TermsError(f"{path} lacks {', '.join(missing)}")
    t = cols["time"]
    if not all(math.isfinite(x) for r in data for x in r) \
            or any(b < a for a, b in zip(t, t[1:])):
        raise TermsError(f"{path}: non-finite values or time running back")
    return cols


# ---------------------------------------------------------------------------------------------
# waveforms

def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    out = []
    for i in range(len(v) - 1):
        a, b = v[i] - level, v[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i] + (t[i + 1] - t[i]) * (-a) / (b - a))
    return out


def rms_period_jitter(edges):
    """rms of the periods between successive edges about their mean (s)."""
    p = [b - a for a, b in zip(edges, edges[1:])]
    if len(p) < 2:
        raise TermsError("fewer than two periods")
    mean = sum(p) / len(p)
    return math.sqrt(sum((x - mean) ** 2 for x in p) / (len(p) - 1))


def window_mean(t, edges, a, b, nodes):
    """Mean period over the whole periods in [a, b], their mid time, and each node's time
    average over the same whole periods."""
    e = [x for x in edges if a <= x <= b]
    if len(e) < MIN_PERIODS + 1:
        raise TermsError(f"{max(len(e) - 1, 0)} whole periods in the window "
                         f"{a * 1e6:.2f}-{b * 1e6:.2f} us (at least {MIN_PERIODS})")
    t0, t1 = e[0], e[-1]
    out = {}
    for name, v in nodes.items():
        tt = [t0] + [x for x in t if t0 < x < t1] + [t1]
        vv = [interp(t0, t, v)] + [y for x, y in zip(t, v) if t0 < x < t1] + [interp(t1, t, v)]
        area = sum((vv[i] + vv[i + 1]) * (tt[i + 1] - tt[i]) for i in range(len(tt) - 1)) / 2
        out[name] = area / (t1 - t0)
    return (t1 - t0) / (len(e) - 1), (t0 + t1) / 2, out


def interp(x, t, v):
    """v at x, linear between samples of t (increasing)."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def ramp_time(t, first, first_level, then, then_level, a, b):
    """Mean time from each rising crossing of first in [a, b] to the next falling crossing of
    then (the restorer's inner node leaving its rail to the next inverter's output)."""
    starts = [x for x in crossings(t, first, first_level, rising=True) if a <= x <= b]
    ends = crossings(t, then, then_level, rising=False)
    d = []
    for s in starts:
        later = [e for e in ends if e > s]
        if later:
            d.append(later[0] - s)
    if len(d) < MIN_PERIODS:
        raise TermsError(f"{len(d)} restorer edges in the base window")
    return sum(d) / len(d)


# ---------------------------------------------------------------------------------------------

def analyse(folder):
    terms = read_terms(os.path.join(folder, "jitter_terms.txt"))
    wave = read_wave(os.path.join(folder, "jitter_wave.txt"))
    noise = {run: read_noise(os.path.join(folder, f"jitter_noise_{run}.txt"), kind)
             for run, kind in NOISE_RUNS.items()}
    vdd = terms["vdd"]
    t = wave["time"]
    edges = crossings(t, wave["v(clk_ring)"], vdd / 2)
    nodes = {"gp": wave["v(gp)"], "vbp": wave["v(vbp)"], "vbn": wave["v(vbn)"]}
    win = {}
    for w in ("base0", "nudge_p", "nudge_n", "base1"):
        win[w] = window_mean(t, edges, terms[f"t_{w}_a"], terms[f"t_{w}_b"], nodes)
    (p0, m0, v0), (p1, m1, v1) = win["base0"], win["base1"]
    drift = p1 / p0 - 1
    if abs(drift) > MAX_DRIFT:
        raise TermsError(f"the base period drifted {drift * 100:.3f} % between its windows")

    def against_base(w):
        p, m, v = win[w]
        f = (m - m0) / (m1 - m0)
        pb = p0 + f * (p1 - p0)
        return p / pb - 1, {n: v[n] - (v0[n] + f * (v1[n] - v0[n])) for n in nodes}

    x_p, dv_p = against_base("nudge_p")
    x_n, dv_n = against_base("nudge_n")
    if dv_p["gp"] >= MIN_NUDGE_V and dv_p["vbp"] < MIN_NUDGE_V and abs(x_p) < 1e-3:
        raise TermsError(f"the gate-line nudge moved gp by {dv_p['gp']:.3g} V but neither the vbp "
                         "diode nor the period: is gp the starve PMOS gate line?")
    if dv_p["gp"] < MIN_NUDGE_V or dv_p["vbp"] < MIN_NUDGE_V or dv_n["vbn"] < MIN_NUDGE_V:
        raise TermsError(f"a nudge did not move its node: gp {dv_p['gp']:.3g} V, vbp "
                         f"{dv_p['vbp']:.3g} V, vbn {dv_n['vbn']:.3g} V")
    s_p, s_n = solve_sensitivities(x_p, dv_p["gp"], dv_p["vbn"], x_n, dv_n["gp"], dv_n["vbn"])
    gm_i_p = terms["i_nudge_p"] / (terms["i_mir"] * terms["dv_dc_p"])
    gm_i_n = terms["i_nudge_n"] / (terms["i_mir"] * terms["dv_dc_n"])
    share_r, share_f = shares(s_p, s_n, gm_i_p, gm_i_n)
    if not (SHARE_RISE[0] <= share_r <= SHARE_RISE[1] and SHARE_FALL[0] <= share_f <= SHARE_FALL[1]
            and SHARE_SUM[0] <= share_r + share_f <= SHARE_SUM[1]):
        raise TermsError(f"shares {share_r:.3f} rising and {share_f:.3f} falling: not a period's")
    period = (p0 + p1) / 2

    s_r = white_density(*noise["rise_spot"])
    s_f = white_density(*noise["fall_spot"])
    s_rest = white_density(*noise["rest_spot"])
    if min(s_r, s_f, s_rest) <= 0:
        raise TermsError("a stage's white density is not positive")
    stage = stage_sigma(period, share_r, share_f, terms["i_rise"], terms["i_fall"], s_r, s_f)
    rel_r = flicker_rms(noise["rise_band"][1]) / terms["i_rise"]
    rel_f = flicker_rms(noise["fall_band"][1]) / terms["i_fall"]
    starve = starve_flicker_sigma(period, share_r, share_f, rel_r, rel_f)

    t_rest = ramp_time(t, wave["v(xan.xrest.inner)"], 0.1 * vdd, wave["v(xan.xrest.mid)"],
                       0.5 * vdd, terms["t_base0_a"], terms["t_base0_b"])
    restorer = restorer_sigma(s_rest, t_rest, terms["i_rest"])

    gx, gy, gd = noise["bias_p"][1], noise["bias_n"][1], noise["bias_d"][1]
    if set(gx) != set(gy) or set(gx) != set(gd):
        raise TermsError("the three bias runs list different noise generators")
    white2 = flick2 = 0.0
    floor = 1e-6 * max(noise["bias_p"][0], noise["bias_n"][0], noise["bias_d"][0])
    for g in gx:
        w = weighted_bias(gx[g], gy[g], gd[g], s_p, s_n, floor) ** 2
        if is_flicker(g):
            flick2 += w
        else:
            white2 += w
    poly_thermal = [g for g in gx if is_poly(g) and g.endswith("_thermal") and gx[g] > 0]
    if not poly_thermal:
        raise TermsError("no res_high_po thermal noise on the bias lines: are the resistors there?")
    poly_flicker = any(gx[g] > 0 or gy[g] > 0 for g in gx if is_poly(g) and is_flicker(g))
    bias_white = period * math.sqrt(white2)
    bias_flicker = period * math.sqrt(flick2)

    total = math.sqrt(stage ** 2 + bias_white ** 2 + bias_flicker ** 2 + starve ** 2
                      + restorer ** 2)
    return {
        "period_jitter_ps": total * 1e12,
        "stage_term_ps": stage * 1e12,
        "bias_white_ps": bias_white * 1e12,
        "bias_flicker_ps": bias_flicker * 1e12,
        "starve_flicker_ps": starve * 1e12,
        "restorer_ps": restorer * 1e12,
        "f_osc_mhz": 1e-6 / period,
        "share_rise": share_r,
        "share_fall": share_f,
        "sens_gp_per_v": s_p,
        "sens_vbn_per_v": s_n,
        "base_drift_ppm": drift * 1e6,
        "t_restorer_ns": t_rest * 1e9,
        "res_high_po_flicker_modelled": 1 if poly_flicker else 0,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(folder)
    except TermsError as err:
        print(f"jitter_post: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
