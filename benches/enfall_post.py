#!/usr/bin/env python3
"""Figures of the en-fall bench from its waveforms: glitches on clk_out over the whole record,
and the offset of en's fall from the clk_ring edge as it was run.

Hand-written. The en-fall deck writes, in its run folder ($SIGNOFF_DIR):
  enfall_wave.txt  ngspice wrdata, a single time column and a header of names:
                   time, v(clk_out), v(clk_ok), v(en), v(xdut.clk_ring), in that order
  enfall_info.txt  'name = value' lines, each once: vhigh (the corner's logic supply, V),
                   en_off_set (the offset asked for, s) and final_period_ns (the settled period,
                   from a separate transient that starts from the bias's DC solution)
Pulses are judged as in benches/poweron_post.py (runts, pulses that start while clk_ok is low,
highs or lows shorter than a third of the final period). Printed figures:
  glitches        glitch pulses over the whole record (both wakes and the stop between)
  en_off_ns       en's first fall at half vhigh, less the nearest rising clk_ring edge at half
                  vhigh (negative: en fell before the edge)
  en_off_set_ns   the offset asked for
  f_out_mhz       1 / final period
  f_tail_mhz      the record's last ten gated periods, for comparison with the settled one
  gated_periods   how many gated periods the record holds
A record where en never falls, or clk_ring never rises, is an error.
"""
import os
import sys

import macro_post as mp
import poweron_post as pp
from macro_post import WaveError

NAMES = ("v(clk_out)", "v(clk_ok)", "v(en)", "v(xdut.clk_ring)")


def offset(t, en, ring, vhigh):
    """en's first falling crossing of half vhigh (after its first rise, if it starts low) less
    the nearest rising crossing of clk_ring."""
    mid = 0.5 * vhigh
    ups = mp.crossings(t, en, mid, True)
    falls = mp.crossings(t, en, mid, False)
    if ups:
        falls = [f for f in falls if f > ups[0]]
    if not falls:
        raise WaveError("en never falls")
    edges = mp.crossings(t, ring, mid, True)
    if not edges:
        raise WaveError("clk_ring never rises")
    fall = falls[0]
    nearest = min(edges, key=lambda e: abs(fall - e))
    return fall - nearest


def analyse(t, clk, ok, en, ring, vhigh, final):
    j = pp.judge(t, clk, ok, vhigh, final)
    return {
        "glitches": j["glitches"],
        "en_off_ns": 1e9 * offset(t, en, ring, vhigh),
        "f_out_mhz": 1e-6 / final,
        "f_tail_mhz": 1e-6 / j["tail"],
        "gated_periods": j["periods"],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        info = pp.read_info(os.path.join(folder, "enfall_info.txt"),
                            ("vhigh", "en_off_set", "final_period_ns"))
        t, clk, ok, en, ring = mp.read_wave(os.path.join(folder, "enfall_wave.txt"), names=NAMES)
        figs = analyse(t, clk, ok, en, ring, info["vhigh"], 1e-9 * info["final_period_ns"])
    except WaveError as err:
        print(f"enfall_post: error: {err}", file=sys.stderr)
        return 1
    print(f"glitches = {figs['glitches']}")
    print(f"en_off_ns = {figs['en_off_ns']:.4f}")
    print(f"en_off_set_ns = {1e9 * info['en_off_set']:.4f}")
    print(f"f_out_mhz = {figs['f_out_mhz']:.4f}")
    print(f"f_tail_mhz = {figs['f_tail_mhz']:.4f}")
    print(f"gated_periods = {figs['gated_periods']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
