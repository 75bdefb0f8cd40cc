#!/usr/bin/env python3
"""Period jitter of the ring, an estimate from .noise (the jitter bench's arithmetic).

Hand-written. The jitter deck writes jitter_terms.txt in its run folder ($SIGNOFF_DIR), one
'name = value' a line, in SI units:
  f_osc       ring frequency at the 8 MHz code, from the transient (Hz)
  i_rise      stage current while the output rises (PMOS side), forced at mid-rail (A)
  i_fall      stage current while the output falls (NMOS side) (A)
  s_rise      noise current density of that stage, rising, at f_osc (A^2/Hz, one-sided)
  s_fall      the same, falling (A^2/Hz)
  bias_rel    rms of the relative period change dP/P that the bias lines cause, from .noise of
              a0 v(vbp) - a1 v(vbn) integrated from 1 kHz (one 1 ms listen window) to f_osc/2
This script prints the figures in the row's unit.

Stage term (white noise, each transition on its own): a node charged by I_s through a white
noise current of one-sided density S_i reaches its trip point t_d later with
    sigma_t^2 = S_i t_d / (2 I_s^2)
(the charge noise of a white current over t_d has variance S_i t_d / 2). Five stages each rise
and fall once a period, so sigma_stage^2 = 5 (sigma_t,rise^2 + sigma_t,fall^2), with
t_d = P / 10.
Bias term (flicker and white of the reference, mirror and diodes, the same in every stage):
sigma_bias = P bias_rel. The two are independent: sigma_P^2 = sigma_stage^2 + sigma_bias^2.
"""
import math
import os
import sys

STAGES = 5
NAMES = ("f_osc", "i_rise", "i_fall", "s_rise", "s_fall", "bias_rel")


class TermsError(ValueError):
    """The deck's terms are missing, garbled or out of physical range."""


def transition_sigma(s_i, t_d, i_s):
    """rms time error of one transition: white current noise s_i (A^2/Hz) over t_d (s)."""
    return math.sqrt(s_i * t_d / 2.0) / i_s


def stage_sigma(period, i_rise, i_fall, s_rise, s_fall, stages=STAGES):
    """rms period error from the stages' own white noise, every transition independent."""
    t_d = period / (2 * stages)
    var = stages * (transition_sigma(s_rise, t_d, i_rise) ** 2
                    + transition_sigma(s_fall, t_d, i_fall) ** 2)
    return math.sqrt(var)


def period_jitter(terms):
    """Return (total, stage, bias) rms period jitter in seconds."""
    period = 1.0 / terms["f_osc"]
    st = stage_sigma(period, terms["i_rise"], terms["i_fall"], terms["s_rise"], terms["s_fall"])
    bi = period * terms["bias_rel"]
    return math.hypot(st, bi), st, bi


def read_terms(path):
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise TermsError(f"cannot read {path}: {err}") from err
    terms = {}
    for line in lines:
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        name = name.strip()
        if not sep or name not in NAMES:
            raise TermsError(f"unparsed line in {path}: {line!r}")
        try:
            terms[name] = float(value)
        except ValueError as err:
            raise TermsError(f"not a number in {path}: {line!r}") from err
    missing = [n for n in NAMES if n not in terms]
    if missing:
        raise TermsError(f"{path} lacks {', '.join(missing)}")
    for name in NAMES:
        v = terms[name]
        if not math.isfinite(v) or v < 0 or (v == 0 and name != "bias_rel"):
            raise TermsError(f"{name} = {v} is not a positive finite number")
    return terms


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        terms = read_terms(os.path.join(folder, "jitter_terms.txt"))
    except TermsError as err:
        print(f"jitter_post: error: {err}", file=sys.stderr)
        return 1
    total, st, bi = period_jitter(terms)
    print(f"period_jitter_ps = {total * 1e12:.2f}")
    print(f"stage_term_ps = {st * 1e12:.2f}")
    print(f"bias_term_ps = {bi * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
