#!/usr/bin/env python3
"""Figures of the whole-macro transient from its waveforms (the macro bench's arithmetic).

Hand-written. The macro deck writes, in its run folder ($SIGNOFF_DIR):
  macro_wave.txt  ngspice wrdata with a single time column and a header of names:
                  time, then v(clk_out), v(clk_ok), v(en), v(xdut.filt), v(xdut.xan.vbpf) and
                  v(xdut.vbp), in that order (the run at the corner: wakes and stops)
  macro_info.txt  'name = value' lines: vhigh (the logic supply, V), final_period_ns (the settled
                  period, from a separate transient that starts from the bias's DC solution) and
                  vbp_settled (the vbp diode's settled level in that transient, V)
benches/rewake.sp writes the same two files, under the same names, in its own run folder.
Waveforms are read at fixed fractions of vhigh: an edge at half of it, a whole pulse reaches
0.9 of it and returns under 0.1 of it.

A run of the bench holds several wakes: each starts where en rises and ends where en next falls
(or at the end of the record). In each wake:
  wake time   from en rising to the first rising clk_out edge after clk_ok has risen
              (a wake that never gets there counts its whole length, a lower bound);
  periods     between consecutive rising clk_out edges after clk_ok rose, before en falls;
  opening     where filt rises (the bias filter's bypass opens): at most once a wake, never
              before its clk_ok, and the last wake must open; filt must be low again before
              the next wake. Around each opening, means over whole gated periods (the ring's
              edges kick the bias lines within a period): vbpf over the last period before it,
              against the settled diode level and against vbp's mean there, and the step of
              vbpf's mean from that period to the first whole period after it. An opening that
              en's fall cuts off within a period has no step (it still has the other two); the
              last wake's opening must have one.
The final period is the settled one from macro_info.txt (design review D2: not the record's own
tail, where the filter's node may still be relaxing with its own time constant).
Printed figures:
  f_out_mhz          1 / final period
  wake_us            the longest wake time
  period_err_pct     the largest |period / final - 1| over every wake's gated periods
  glitches           clk_out pulses that rise before the first wake or in a wake before its
                     clk_ok, plus highs or lows shorter than a third of the final period
                     (anywhere in the record), plus runts (an excursion above 0.1 vhigh that
                     never reaches 0.9 vhigh)
  duty_pct           mean high time over mean period, last ten periods of the last wake
  gated_periods      how many gated periods were judged (so a short run is visible)
  f_tail_mhz         the last ten periods of the record, for comparison with the settled one
  filt_openings      how many times filt rose (each wake that raised clk_ok must open once)
  filt_res_open_uv   vbpf's mean before an opening minus vbp_settled (signed, the worst one):
                     what the opening freezes (design review D2)
  filt_dv_open_uv    vbpf's mean minus vbp's mean before an opening (signed, the worst one)
  filt_step_open_uv  vbpf's mean after an opening minus before it (signed, the worst one)
  filt_late_periods  gated periods after the last opening in the last wake (judged with the rest)
"""
import math
import os
import sys

FINAL_PERIODS = 10
WAVE_NAMES = ("v(clk_out)", "v(clk_ok)", "v(en)", "v(xdut.filt)", "v(xdut.xan.vbpf)",
              "v(xdut.vbp)")
INFO_NAMES = ("vhigh", "final_period_ns", "vbp_settled")


class WaveError(ValueError):
    """The deck's waveforms are missing, garbled or hold too little to judge."""


def read_wave(path, names=WAVE_NAMES):
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise WaveError(f"cannot read {path}: {err}") from err
    if not lines:
        raise WaveError(f"{path} is empty")
    header = lines[0].split()
    want = ["time", *names]
    if [h.lower() for h in header] != want:
        raise WaveError(f"{path}: header {header} is not {want}")
    cols = [[] for _ in want]
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != len(want):
            raise WaveError(f"{path} line {n}: {len(parts)} columns, not {len(want)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError as err:
            raise WaveError(f"{path} line {n}: not a number: {line!r}") from err
        if not all(math.isfinite(v) for v in vals):
            raise WaveError(f"{path} line {n}: not finite")
        for c, v in zip(cols, vals):
            c.append(v)
    t = cols[0]
    if len(t) < 3 or any(b < a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: time is too short or runs backwards")
    return cols


def read_info(path):
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as err:
        raise WaveError(f"cannot read {path}: {err}") from err
    info = {}
    for line in lines:
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or name not in INFO_NAMES or name in info:
            raise WaveError(f"unparsed line in {path}: {line!r}")
        try:
            info[name] = float(value)
        except ValueError as err:
            raise WaveError(f"not a number in {path}: {line!r}") from err
        if not math.isfinite(info[name]):
            raise WaveError(f"not finite in {path}: {line!r}")
    missing = [n for n in INFO_NAMES if n not in info]
    if missing:
        raise WaveError(f"{path} gives no {', '.join(missing)}")
    if not 0.5 < info["vhigh"] < 5:
        raise WaveError(f"{path} gives no sensible vhigh")
    if not 10 < info["final_period_ns"] < 10000:
        raise WaveError(f"{path} gives no sensible final_period_ns")
    if not 0 < info["vbp_settled"] < info["vhigh"] + 0.5:
        raise WaveError(f"{path} gives no sensible vbp_settled")
    return info


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if rising and a < level <= b or not rising and a >= level > b:
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def at(t, v, x):
    """v at time x, linearly interpolated (x inside the record)."""
    lo, hi = 0, len(t) - 1
    if not t[lo] <= x <= t[hi]:
        raise WaveError(f"time {x} is outside the record")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def runts(t, v, lo, hi):
    """Excursions above lo that never reach hi: their start times."""
    found, start, peak = [], None, -math.inf
    for ti, vi in zip(t, v):
        if start is None:
            if vi > lo:
                start, peak = ti, vi
        else:
            peak = max(peak, vi)
            if vi <= lo:
                if peak < hi:
                    found.append(start)
                start = None
    return found


def mean_over(t, v, a, b):
    """Time average of v from a to b (a < b, both inside the record), trapezoidal."""
    if not (t[0] <= a < b <= t[-1]):
        raise WaveError(f"interval {a}-{b} is outside the record")
    xs = [a] + [x for x in t if a < x < b] + [b]
    ys = [at(t, v, x) for x in xs]
    area = sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))
    return area / (b - a)


def worst(values):
    """The value of largest magnitude (the first of equals), or None for none."""
    best = None
    for v in values:
        if best is None or abs(v) > abs(best):
            best = v
    return best


def analyse(t, clk, ok, en, filt, vbpf, vbp, vhigh, final, vbp_settled):
    mid, lo, hi = 0.5 * vhigh, 0.1 * vhigh, 0.9 * vhigh
    if not final > 0:
        raise WaveError("no settled final period")
    en_up = crossings(t, en, mid, True)
    en_dn = crossings(t, en, mid, False)
    if not en_up:
        raise WaveError("en never rises: no wake to judge")
    ok_up = crossings(t, ok, mid, True)
    rises = crossings(t, clk, mid, True)
    falls = crossings(t, clk, mid, False)
    opens = crossings(t, filt, mid, True)
    t_end = t[-1]

    wakes = []
    for t0 in en_up:
        t1 = min([d for d in en_dn if d > t0], default=t_end)
        ok_t = min([o for o in ok_up if t0 < o < t1], default=None)
        wakes.append((t0, t1, ok_t))

    last = wakes[-1]
    if last[2] is None:
        raise WaveError("the last wake never raised clk_ok: nothing to judge")
    last_rises = [r for r in rises if last[2] < r < last[1]]
    if len(last_rises) < FINAL_PERIODS + 1:
        raise WaveError(f"the last wake has {len(last_rises) - 1} gated periods, "
                        f"fewer than {FINAL_PERIODS}")
    tail = last_rises[-(FINAL_PERIODS + 1):]
    tail_period = (tail[-1] - tail[0]) / FINAL_PERIODS
    highs = []
    for r in tail[:-1]:
        f = min([x for x in falls if x > r], default=None)
        if f is None:
            raise WaveError("a final pulse never falls")
        highs.append(f - r)
    duty = 100 * (sum(highs) / len(highs)) / tail_period

    # the bias filter: at most one opening a wake, after its clk_ok; the last wake opens it;
    # filt low again before the next wake
    filt_dn = crossings(t, filt, mid, False)
    if any(o < wakes[0][0] for o in opens):
        raise WaveError("filt rose before the first wake")
    last_open, res, dv, step = None, [], [], []
    for k, (t0, t1, ok_t) in enumerate(wakes):
        mine = [o for o in opens if t0 < o < t1]
        if len(mine) > 1:
            raise WaveError(f"the wake at {t0 * 1e6:.3f} us opened the filter {len(mine)} times")
        if not mine:
            continue
        o = mine[0]
        if ok_t is None or o < ok_t:
            raise WaveError(f"filt rose before clk_ok in the wake at {t0 * 1e6:.3f} us")
        if k + 1 < len(wakes) and not any(o < d < wakes[k + 1][0] for d in filt_dn):
            raise WaveError(f"filt still high when the wake at {wakes[k + 1][0] * 1e6:.3f} us began")
        gated = [r for r in rises if ok_t <= r < t1]
        before = [r for r in gated if r <= o]
        after = [r for r in gated if r >= o]
        if len(before) < 2:
            raise WaveError(f"no whole gated period before the opening at {o * 1e6:.3f} us")
        f_before = mean_over(t, vbpf, before[-2], before[-1])
        res.append(f_before - vbp_settled)
        dv.append(f_before - mean_over(t, vbp, before[-2], before[-1]))
        last_open = o
        if len(after) < 2:
            # en fell within a period of the opening (a stop at any phase, as in the rewake
            # bench): no whole period after it to take a step from; the last wake runs on
            if k + 1 == len(wakes):
                raise WaveError(f"no whole gated period after the opening at {o * 1e6:.3f} us")
            continue
        step.append(mean_over(t, vbpf, after[0], after[1]) - f_before)
    if last_open is None or last_open < last[0]:
        raise WaveError("the last wake never opened the filter")

    wake_times, errs, glitches, judged = [], [], 0, 0
    for t0, t1, ok_t in wakes:
        if ok_t is None:
            wake_times.append(t1 - t0)
            glitches += len([r for r in rises if t0 < r < t1])
            continue
        first = min([r for r in rises if r >= ok_t and r < t1], default=None)
        wake_times.append((first if first is not None else t1) - t0)
        glitches += len([r for r in rises if t0 < r < ok_t])
        gated = [r for r in rises if ok_t <= r < t1]
        for a, b in zip(gated, gated[1:]):
            errs.append(abs((b - a) / final - 1))
            judged += 1
    # clk_out pulses before the first wake are glitches too
    glitches += len([r for r in rises if r < wakes[0][0]])
    # pulses and gaps shorter than a third of the final period, anywhere
    edges = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    for (ta, ka), (tb, kb) in zip(edges, edges[1:]):
        if ka != kb and tb - ta < final / 3:
            glitches += 1
    glitches += len(runts(t, clk, lo, hi))
    late = len([r for r in last_rises if r > last_open]) - 1
    return {
        "f_out_mhz": 1e-6 / final,
        "wake_us": 1e6 * max(wake_times),
        "period_err_pct": 100 * max(errs),
        "glitches": glitches,
        "duty_pct": duty,
        "gated_periods": judged,
        "f_tail_mhz": 1e-6 / tail_period,
        "filt_openings": len(opens),
        "filt_res_open_uv": 1e6 * worst(res),
        "filt_dv_open_uv": 1e6 * worst(dv),
        "filt_step_open_uv": 1e6 * worst(step),
        "filt_late_periods": late,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        info = read_info(os.path.join(folder, "macro_info.txt"))
        t, clk, ok, en, filt, vbpf, vbp = read_wave(os.path.join(folder, "macro_wave.txt"))
        figs = analyse(t, clk, ok, en, filt, vbpf, vbp, info["vhigh"],
                       1e-9 * info["final_period_ns"], info["vbp_settled"])
    except WaveError as err:
        print(f"macro_post: error: {err}", file=sys.stderr)
        return 1
    print(f"f_out_mhz = {figs['f_out_mhz']:.4f}")
    print(f"wake_us = {figs['wake_us']:.3f}")
    print(f"period_err_pct = {figs['period_err_pct']:.3f}")
    print(f"glitches = {figs['glitches']}")
    print(f"duty_pct = {figs['duty_pct']:.2f}")
    print(f"gated_periods = {figs['gated_periods']}")
    print(f"f_tail_mhz = {figs['f_tail_mhz']:.4f}")
    print(f"filt_openings = {figs['filt_openings']}")
    print(f"filt_res_open_uv = {figs['filt_res_open_uv']:.1f}")
    print(f"filt_dv_open_uv = {figs['filt_dv_open_uv']:.1f}")
    print(f"filt_step_open_uv = {figs['filt_step_open_uv']:.1f}")
    print(f"filt_late_periods = {figs['filt_late_periods']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
