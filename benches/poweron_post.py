#!/usr/bin/env python3
"""Figures of the power-on bench from its waveforms, and the pulse judge that the en-fall bench
shares.

Hand-written. Reads the waveform files with benches/macro_post.py's reader. The power-on deck
writes, in its run folder ($SIGNOFF_DIR):
  poweron_wave.txt  ngspice wrdata, a single time column and a header of names:
                    time, v(clk_out), v(clk_ok), v(vddd), in that order
  poweron_info.txt  'name = value' lines, each once: vhigh (the corner's logic supply, V), t_ramp
                    (the end of the supply ramp, s; the ramp starts at 0) and final_period_ns (the
                    settled period, from a separate transient that starts from the bias's DC
                    solution: design review D2, the record's own tail may still be relaxing)
Levels are fixed fractions of vhigh, the corner's supply, also while the supply ramps (the macro
bench's thresholds): an edge at half of it; a whole pulse reaches 0.9 of it.

Pulses. A pulse of clk_out is an excursion above 0.1 vhigh, from leaving that level to coming
back under it. clk_ok is high between a rising and the next falling crossing of half vhigh. A
pulse is a glitch (each counted once) when
  - it is a runt: it never reaches 0.9 vhigh (judged once it has ended);
  - it starts while clk_ok is low: its rise (half vhigh, or where it left 0.1 vhigh if it never
    got there) is not from a clk_ok rise to a third of the final period after the next clk_ok
    fall (the last pulse of a run rises on the clk_ring edge on which clk_ok falls, through paths
    a gate and a buffer apart);
  - it is high for less than a third of the final period, or the low time before it (from the
    previous pulse's fall) is less than that while the previous pulse was no glitch itself (one
    disturbance, one count).
Gated periods are those between consecutive rises of whole pulses inside one clk_ok high interval.
Printed figures (power-on):
  glitches          glitch pulses over the whole record
  period_err_pct    the largest |period / final - 1| over every gated period
  period_err_after_ramp_pct  the same over the gated periods that begin after the ramp's end
                    (the supply steady), to tell the ramp's own share from the bias's
  wake_us           from the end of the ramp to the first gated rise (0 if that rise came before
                    the ramp's end: then first_edge_at_us says when)
  first_edge_at_us  the first gated rise, from the start of the ramp
  clk_ok_at_us      clk_ok's first rise, from the start of the ramp
  f_out_mhz         1 / final period
  f_tail_mhz        the record's last ten gated periods, for comparison with the settled one
  gated_periods     how many gated periods were judged
  early_peak_v      the highest level of clk_out before clk_ok first rose (V), and
  early_peak_frac   that level over vddd at the same instant: what the ramp left on clk_out
                    while the logic's supply was still low (its thresholds are the corner's)
A record where clk_ok never rises, or with fewer than ten gated periods, is an error.
"""
import math
import os
import sys

import macro_post as mp
from macro_post import WaveError

TAIL_PERIODS = 10


def read_info(path, names):
    """'name = value' lines: every name in names exactly once, nothing else, all numbers."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as err:
        raise WaveError(f"cannot read {path}: {err}") from err
    info = {}
    for line in lines:
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or name not in names or name in info:
            raise WaveError(f"unparsed line in {path}: {line!r}")
        try:
            info[name] = float(value)
        except ValueError as err:
            raise WaveError(f"not a number in {path}: {line!r}") from err
        if not math.isfinite(info[name]):
            raise WaveError(f"not finite in {path}: {line!r}")
    missing = [n for n in names if n not in info]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    if not 0.5 < info["vhigh"] < 5:
        raise WaveError(f"{path} gives no sensible vhigh")
    if "final_period_ns" in info and not 10 < info["final_period_ns"] < 10000:
        raise WaveError(f"{path} gives no sensible final_period_ns")
    return info


def _cross(t, v, i, level):
    """Time where v crosses level between samples i - 1 and i."""
    a, b = v[i - 1], v[i]
    return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)


def pulses(t, v, vhigh):
    """Excursions of v above 0.1 vhigh, in order: dicts with start, end (None if the record
    ends inside it), rise and fall (first rising and last falling crossing of half vhigh inside
    it, or None) and peak."""
    lo, mid = 0.1 * vhigh, 0.5 * vhigh
    out, cur = [], None
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if cur is None:
            if a <= lo < b:
                cur = {"start": _cross(t, v, i, lo), "end": None, "rise": None,
                       "fall": None, "peak": b}
            elif i == 1 and a > lo:
                cur = {"start": t[0], "end": None, "rise": None, "fall": None, "peak": a}
            else:
                continue
        cur["peak"] = max(cur["peak"], b)
        if a < mid <= b and cur["rise"] is None:
            cur["rise"] = _cross(t, v, i, mid)
        if a >= mid > b:
            cur["fall"] = _cross(t, v, i, mid)
        if a > lo >= b:
            cur["end"] = _cross(t, v, i, lo)
            out.append(cur)
            cur = None
    if cur is not None:
        out.append(cur)
    return out


def high_intervals(t, v, vhigh):
    """(up, down) intervals where v is above half vhigh; down is inf if it stays high."""
    mid = 0.5 * vhigh
    ups = mp.crossings(t, v, mid, True)
    downs = mp.crossings(t, v, mid, False)
    out = []
    for u in ups:
        d = min([x for x in downs if x > u], default=math.inf)
        if out and out[-1][1] >= u:
            continue
        out.append((u, d))
    return out


def judge(t, clk, ok, vhigh, final):
    """Glitches and gated periods of clk_out against clk_ok over the whole record, judged with
    the final (settled) period."""
    if not final > 0:
        raise WaveError("no settled final period")
    hi = 0.9 * vhigh
    oks = high_intervals(t, ok, vhigh)
    if not oks:
        raise WaveError("clk_ok never rises")
    ps = pulses(t, clk, vhigh)
    rises_by_interval = []
    for up, down in oks:
        rises_by_interval.append([p["rise"] for p in ps if p["rise"] is not None
                                  and p["end"] is not None and p["fall"] is not None
                                  and up <= p["rise"] <= down])
    gated = sum(max(len(r) - 1, 0) for r in rises_by_interval)
    if gated < TAIL_PERIODS:
        raise WaveError(f"{gated} gated periods in the record, fewer than {TAIL_PERIODS}")
    third = final / 3
    glitches, prev_fall, prev_bad = 0, None, False
    for p in ps:
        at = p["rise"] if p["rise"] is not None else p["start"]
        ended = p["end"] is not None
        bad = not any(up <= at <= down + third for up, down in oks)
        if ended and p["peak"] < hi:
            bad = True
        if ended and p["rise"] is not None and p["fall"] is not None \
                and p["fall"] - p["rise"] < third:
            bad = True
        # a short low after a pulse already counted is part of that glitch, not another
        if p["rise"] is not None and prev_fall is not None and p["rise"] - prev_fall < third \
                and not prev_bad:
            bad = True
        if p["fall"] is not None:
            prev_fall, prev_bad = p["fall"], bad
        glitches += bad
    errs, after = [], []
    for rises in rises_by_interval:
        errs += [abs((b - a) / final - 1) for a, b in zip(rises, rises[1:])]
        after += [(a, abs((b - a) / final - 1)) for a, b in zip(rises, rises[1:])]
    first = min((r[0] for r in rises_by_interval if r), default=None)
    last = [r for r in rises_by_interval if len(r) > 1][-1]
    tail = last[-(TAIL_PERIODS + 1):]
    return {"glitches": glitches, "period_err": max(errs), "periods": len(errs), "errs": after,
            "first_gated": first, "ok_up": oks[0][0],
            "tail": (tail[-1] - tail[0]) / (len(tail) - 1)}


def early_peak(t, clk, vdd, t_ok):
    """The highest clk_out sample before t_ok, and its ratio to vddd there (0 where vddd is 0)."""
    best = None
    for ti, c, v in zip(t, clk, vdd):
        if ti >= t_ok:
            break
        if best is None or c > best[0]:
            best = (c, c / v if v > 0 else 0.0)
    return best if best is not None else (0.0, 0.0)


def analyse(t, clk, ok, vdd, vhigh, t_ramp, final):
    j = judge(t, clk, ok, vhigh, final)
    peak, frac = early_peak(t, clk, vdd, j["ok_up"])
    after = [e for a, e in j["errs"] if a >= t_ramp]
    if not after:
        raise WaveError("no gated period begins after the ramp's end")
    return {
        "glitches": j["glitches"],
        "period_err_pct": 100 * j["period_err"],
        "period_err_after_ramp_pct": 100 * max(after),
        "wake_us": max(0.0, 1e6 * (j["first_gated"] - t_ramp)),
        "first_edge_at_us": 1e6 * j["first_gated"],
        "clk_ok_at_us": 1e6 * j["ok_up"],
        "f_out_mhz": 1e-6 / final,
        "f_tail_mhz": 1e-6 / j["tail"],
        "gated_periods": j["periods"],
        "early_peak_v": peak,
        "early_peak_frac": frac,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        info = read_info(os.path.join(folder, "poweron_info.txt"),
                         ("vhigh", "t_ramp", "final_period_ns"))
        t, clk, ok, vdd = mp.read_wave(os.path.join(folder, "poweron_wave.txt"),
                                       names=("v(clk_out)", "v(clk_ok)", "v(vddd)"))
        figs = analyse(t, clk, ok, vdd, info["vhigh"], info["t_ramp"],
                       1e-9 * info["final_period_ns"])
    except WaveError as err:
        print(f"poweron_post: error: {err}", file=sys.stderr)
        return 1
    print(f"glitches = {figs['glitches']}")
    print(f"period_err_pct = {figs['period_err_pct']:.3f}")
    print(f"period_err_after_ramp_pct = {figs['period_err_after_ramp_pct']:.3f}")
    print(f"wake_us = {figs['wake_us']:.3f}")
    print(f"first_edge_at_us = {figs['first_edge_at_us']:.3f}")
    print(f"clk_ok_at_us = {figs['clk_ok_at_us']:.3f}")
    print(f"f_out_mhz = {figs['f_out_mhz']:.4f}")
    print(f"f_tail_mhz = {figs['f_tail_mhz']:.4f}")
    print(f"gated_periods = {figs['gated_periods']}")
    print(f"early_peak_v = {figs['early_peak_v']:.4f}")
    print(f"early_peak_frac = {figs['early_peak_frac']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
