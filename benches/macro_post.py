#!/usr/bin/env python3
"""Figures of the whole-macro transient from its waveforms (the macro bench's arithmetic).

Hand-written. The macro deck writes, in its run folder ($SIGNOFF_DIR):
  macro_wave.txt  ngspice wrdata with a single time column and a header of names:
                  time, then v(clk_out), v(clk_ok) and v(en), in that order
  macro_info.txt  'name = value' lines: vhigh (the logic supply, V)
Waveforms are read at fixed fractions of vhigh: an edge at half of it, a whole pulse reaches
0.9 of it and returns under 0.1 of it.

A run of the bench holds several wakes: each starts where en rises and ends where en next falls
(or at the end of the record). In each wake:
  wake time   from en rising to the first rising clk_out edge after clk_ok has risen
              (a wake that never gets there counts its whole length, a lower bound);
  periods     between consecutive rising clk_out edges after clk_ok rose, before en falls.
The final period is the mean of the last ten periods of the last wake.
Printed figures:
  f_out_mhz        1 / final period
  wake_us          the longest wake time
  period_err_pct   the largest |period / final - 1| over every wake's gated periods
  glitches         clk_out pulses that rise before the first wake or in a wake before its
                   clk_ok, plus highs or lows shorter than a third of the final period
                   (anywhere in the record), plus runts (an excursion above 0.1 vhigh that
                   never reaches 0.9 vhigh)
  duty_pct         mean high time over mean period, last ten periods of the last wake
  gated_periods    how many gated periods were judged (so a short run is visible)
"""
import math
import os
import sys

FINAL_PERIODS = 10


class WaveError(ValueError):
    """The deck's waveforms are missing, garbled or hold too little to judge."""


def read_wave(path, names=("v(clk_out)", "v(clk_ok)", "v(en)")):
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
        if not sep or name.strip() != "vhigh":
            raise WaveError(f"unparsed line in {path}: {line!r}")
        try:
            info["vhigh"] = float(value)
        except ValueError as err:
            raise WaveError(f"not a number in {path}: {line!r}") from err
    if "vhigh" not in info or not (0.5 < info["vhigh"] < 5):
        raise WaveError(f"{path} gives no sensible vhigh")
    return info


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if rising and a < level <= b or not rising and a >= level > b:
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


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


def analyse(t, clk, ok, en, vhigh):
    mid, lo, hi = 0.5 * vhigh, 0.1 * vhigh, 0.9 * vhigh
    en_up = crossings(t, en, mid, True)
    en_dn = crossings(t, en, mid, False)
    if not en_up:
        raise WaveError("en never rises: no wake to judge")
    ok_up = crossings(t, ok, mid, True)
    rises = crossings(t, clk, mid, True)
    falls = crossings(t, clk, mid, False)
    t_end = t[-1]

    wakes = []
    for k, t0 in enumerate(en_up):
        t1 = min([d for d in en_dn if d > t0], default=t_end)
        ok_t = min([o for o in ok_up if t0 < o < t1], default=None)
        wakes.append((t0, t1, ok_t))

    last = wakes[-1]
    if last[2] is None:
        raise WaveError("the last wake never raised clk_ok: no final period")
    last_rises = [r for r in rises if last[2] < r < last[1]]
    if len(last_rises) < FINAL_PERIODS + 1:
        raise WaveError(f"the last wake has {len(last_rises) - 1} gated periods, "
                        f"fewer than {FINAL_PERIODS}")
    tail = last_rises[-(FINAL_PERIODS + 1):]
    final = (tail[-1] - tail[0]) / FINAL_PERIODS
    highs = []
    for r in tail[:-1]:
        f = min([x for x in falls if x > r], default=None)
        if f is None:
            raise WaveError("a final pulse never falls")
        highs.append(f - r)
    duty = 100 * (sum(highs) / len(highs)) / final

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
    return {
        "f_out_mhz": 1e-6 / final,
        "wake_us": 1e6 * max(wake_times),
        "period_err_pct": 100 * max(errs),
        "glitches": glitches,
        "duty_pct": duty,
        "gated_periods": judged,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        info = read_info(os.path.join(folder, "macro_info.txt"))
        t, clk, ok, en = read_wave(os.path.join(folder, "macro_wave.txt"))
        figs = analyse(t, clk, ok, en, info["vhigh"])
    except WaveError as err:
        print(f"macro_post: error: {err}", file=sys.stderr)
        return 1
    print(f"f_out_mhz = {figs['f_out_mhz']:.4f}")
    print(f"wake_us = {figs['wake_us']:.3f}")
    print(f"period_err_pct = {figs['period_err_pct']:.3f}")
    print(f"glitches = {figs['glitches']}")
    print(f"duty_pct = {figs['duty_pct']:.2f}")
    print(f"gated_periods = {figs['gated_periods']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
