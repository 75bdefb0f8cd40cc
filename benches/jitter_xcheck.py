#!/usr/bin/env python3
"""Transient cross-check of the jitter estimate (`make jitter-xcheck`; design review C1).

Hand-written. Runs two simulations side by side at tt (27 C, 1.8 V), schematic netlists:
  - benches/jitter_tran.sp by hand with ngspice in build/jitter_xcheck/tran, with a header (the
    kit's tt corner from $PDK_ROOT, the kit clock gate's netlist and the project's blocks, the
    schematic cells of signoff/bugosc.toml) and a .spiceinit like signoff's written there: the
    ring with seeded noise currents on every starve device (the sequences written there too,
    from a fixed seed);
  - the jitter bench itself, `signoff sim signoff/bugosc.toml jitter --corner tt --schematic`
    (the core as its schematic, like the transient), for the
    estimate (its figures recomputed from its run folder by benches/jitter_post.py);
then writes doc/jitter_crosscheck.md: the commands, the corner, the transient's rms period jitter
beside the estimate's matching terms, and the CPU of each run. It exits non-zero when a run fails
or a figure can't be measured (and then writes no document).
"""
import math
import os
import pathlib
import random
import re
import subprocess
import sys
import time
import tomllib

import jitter_post as jp

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "jitter_xcheck"
DOC = ROOT / "doc" / "jitter_crosscheck.md"
MIN_PERIODS = 500
MIN_FLOOR_PERIODS = 30
T_HOLD = 2e-9           # the sequences' step, the deck's t_hold
TRAN_TERMS = ("vdd", "code_8mhz", "f_search", "k_noise", "t_hold", "t_meas", "s_rise", "s_fall",
              "s_rest_rise", "s_rest_fall", "i_rise", "i_fall", "g_p", "g_n")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def models_header(pdk):
    """The kit's tt corner (typical resistors and capacitors), sky130_fd_sc_hd__dlclkp_1 and the
    project's blocks (the cells of signoff/bugosc.toml, as hand-written or generated)."""
    lib = pdk / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"):
        path = lib / name
        if not path.is_file():
            raise jp.TermsError(f"the kit lacks {path}")
        lines.append(f".include {path}")
    lines.append(".option method=gear")
    cells = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = cells.read_text()
    m = re.search(r"^\.subckt sky130_fd_sc_hd__dlclkp_1 .*?^\.ends.*?$", text, re.S | re.M | re.I)
    if not m:
        raise jp.TermsError(f"no sky130_fd_sc_hd__dlclkp_1 in {cells}")
    lines.append(m.group(0))
    config = tomllib.loads((ROOT / "signoff" / "bugosc.toml").read_text())
    for cell in config["library"]["cells"]:
        path = ROOT / config["library"]["schematic"].format(cell=cell)
        if not path.is_file():
            raise jp.TermsError(f"no netlist {path} for the block {cell}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def noise_files(folder, t_end=80e-6, t_hold=T_HOLD, t_on=0.2e-6, seed=11, count=12):
    """The transient's unit gaussian sequences, one file a source (jitter_tran_u1.txt ..): a value
    every t_hold from a fixed seed, 0 before t_on, as 'time value' lines for a filesource."""
    rng = random.Random(seed)
    steps = int(round(t_end / t_hold)) + 1
    for k in range(1, count + 1):
        with open(folder / f"jitter_tran_u{k}.txt", "w") as fh:
            for i in range(steps):
                t = i * t_hold
                fh.write(f"{t:.6e} {rng.gauss(0.0, 1.0) if t >= t_on else 0.0:.6e}\n")


def run(cmd, cwd, log):
    """Start cmd with its output in log; return (process, start time)."""
    fh = open(log, "w")
    return subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT), fh


def wait(proc, fh):
    """Wait for proc: (exit status, CPU seconds of it and its children)."""
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    fh.close()
    return proc.returncode, usage.ru_utime + usage.ru_stime


def transient_figures(folder):
    terms = jp.read_pairs(folder / "jitter_tran_terms.txt")
    missing = [n for n in TRAN_TERMS if n not in terms]
    if missing:
        raise jp.TermsError(f"jitter_tran_terms.txt lacks {', '.join(missing)}")
    if abs(terms["t_hold"] - T_HOLD) > 1e-3 * T_HOLD:
        raise jp.TermsError(f"the deck sizes its sources for a {terms['t_hold']} s step, the files "
                            f"have {T_HOLD} s")
    half = terms["vdd"] / 2
    out = {}
    runs = {}
    for run, least in (("floor", MIN_FLOOR_PERIODS), ("wave", MIN_PERIODS)):
        wave = jp.read_wave(folder / f"jitter_tran_{run}.txt", ("v(clk_ring)", "v(ring_out)"))
        runs[run] = {}
        for name, col, rising in (("clk_ring", "v(clk_ring)", True),
                                  ("ring_out", "v(ring_out)", False)):
            edges = jp.crossings(wave["time"], wave[col], half, rising=rising)
            edges = [e for e in edges if e >= terms["t_meas"]]
            n = len(edges) - 1
            if n < least:
                raise jp.TermsError(f"{n} periods of {name} in the {run} run (at least {least})")
            runs[run][name] = (jp.rms_period_jitter(edges), n, n / (edges[-1] - edges[0]))
    k = terms["k_noise"]
    for name in ("clk_ring", "ring_out"):
        raw, n, f = runs["wave"][name]
        floor = runs["floor"][name][0]
        if floor >= raw / 2:
            raise jp.TermsError(f"{name}: the simulator's scatter {floor:.3g} s is not small "
                                f"against the noisy run's {raw:.3g} s")
        sigma = math.sqrt(raw * raw - floor * floor) / k
        out[name] = {"sigma": sigma, "n": n, "f": f, "u": sigma / math.sqrt(2 * (n - 1)),
                     "raw": raw / k, "floor": floor / k, "f_floor": runs["floor"][name][2]}
    return terms, out


def main():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    tran_dir = OUT / "tran"
    tran_dir.mkdir(parents=True, exist_ok=True)
    (tran_dir / "jitter_tran_models.inc").write_text(models_header(pdk))
    (tran_dir / ".spiceinit").write_text(SPICEINIT)
    noise_files(tran_dir)
    deck = ROOT / "benches" / "jitter_tran.sp"
    tran_cmd = ["ngspice", "-b", str(deck)]
    bench_cmd = ["signoff", "sim", "signoff/bugosc.toml", "jitter", "--corner", "tt", "--schematic",
                 "--out", str((OUT / "bench").relative_to(ROOT))]
    start = time.time()
    tran, tran_log = run(tran_cmd, tran_dir, tran_dir / "run.log")
    bench, bench_log = run(bench_cmd, ROOT, OUT / "bench.log")
    bench_rc, bench_cpu = wait(bench, bench_log)
    tran_rc, tran_cpu = wait(tran, tran_log)
    wall = time.time() - start
    if bench_rc != 0 or tran_rc != 0:
        raise jp.TermsError(f"a run failed: the bench exited {bench_rc} (see {OUT / 'bench.log'}), "
                            f"the transient {tran_rc} (see {tran_dir / 'run.log'})")
    errors = [line for line in (tran_dir / "run.log").read_text().splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise jp.TermsError(f"the transient's log has errors: {errors[0]}")
    bench_folder = OUT / "bench" / "spec" / "jitter" / "tt"
    est = jp.analyse(str(bench_folder))
    terms, got = transient_figures(tran_dir)
    code = int(round(terms["code_8mhz"]))
    bench_code = re.search(r"code_8mhz = (\d+)", (bench_folder / "run.log").read_text())
    if not bench_code or int(bench_code.group(1)) != code:
        raise jp.TermsError("the bench and the transient found different 8 MHz codes")
    matching = math.hypot(est["stage_term_ps"], est["restorer_ps"])
    clk, ring = got["clk_ring"], got["ring_out"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    ps = lambda s: f"{s * 1e12:.1f}"  # noqa: E731
    lines = [
        "# Jitter estimate against a transient with seeded noise",
        "",
        f"Made by `make jitter-xcheck` (commit {commit}{', with uncommitted changes' if dirty else ''}):"
        " benches/jitter_xcheck.py ran, side by side,",
        f"`{' '.join(tran_cmd[:2])} benches/jitter_tran.sp` in build/jitter_xcheck/tran and",
        f"`{' '.join(bench_cmd)}`.",
        "Corner tt (27 C, 1.8 V, typical resistors and capacitors), schematic netlists; both runs",
        f"found the 8 MHz code {code} themselves.",
        "",
        "The transient runs the ring closed with a seeded noise current (a gaussian value every"
        f" {terms['t_hold'] * 1e9:.0f} ns from a",
        "fixed seed, linear between values, read by an XSPICE filesource) in parallel with the channel"
        " of each starve device of the five stages and of the",
        "restorer's starved stage, each sized from the .noise density of its side at f_osc (bias lines",
        f"held, as in the jitter bench) and scaled by k = {terms['k_noise']:.0f}; the rms period jitter"
        " over the edges after",
        f"{terms['t_meas'] * 1e6:.0f} us is divided by k, after the simulator's own period scatter"
        " (a first run of the same",
        "sequences at zero gain) is taken out in root-sum-square. The sources are stationary at the"
        " device's density in",
        "saturation.",
        "",
        "| figure | transient | estimate (jitter bench, tt) |",
        "|---|---|---|",
        f"| period jitter of clk_ring (rising edges), stage and restorer noise | {ps(clk['sigma'])} ps"
        f" +/- {ps(clk['u'])} ({clk['n']} periods) | {matching:.1f} ps (stage {est['stage_term_ps']:.1f},"
        f" restorer {est['restorer_ps']:.1f}, root-sum-square) |",
        f"| period jitter of ring_out (falling edges): the ring alone | {ps(ring['sigma'])} ps"
        f" +/- {ps(ring['u'])} ({ring['n']} periods) | {est['stage_term_ps']:.1f} ps (stage) |",
        f"| frequency | {clk['f'] / 1e6:.4f} MHz (zero gain: {clk['f_floor'] / 1e6:.4f}) |"
        f" {est['f_osc_mhz']:.4f} MHz |",
        f"| simulator's own scatter, over k (taken out above) | clk_ring {ps(clk['floor'])} ps,"
        f" ring_out {ps(ring['floor'])} ps | |",
        "",
        f"Transient over estimate: {clk['sigma'] * 1e12 / matching:.3f} (clk_ring),"
        f" {ring['sigma'] * 1e12 / est['stage_term_ps']:.3f} (ring_out); the transient's statistical"
        f" uncertainty is {clk['u'] / clk['sigma'] * 100:.1f} % (one sigma).",
        "",
        "The estimate's other terms, which the transient does not hold (the bias lines' noise needs a"
        " 1 ms",
        "listen window, and 1/f noise can't be seeded in a transient):",
        "",
        "| term (jitter bench, tt, schematic) | ps |",
        "|---|---|",
    ]
    for name in ("stage_term_ps", "bias_white_ps", "bias_flicker_ps", "starve_flicker_ps",
                 "restorer_ps", "period_jitter_ps"):
        lines.append(f"| {name} | {est[name]:.1f} |")
    lines += [
        "",
        f"Shares of the period (from the bench's nudges): rising {est['share_rise']:.3f},"
        f" falling {est['share_fall']:.3f}.",
        f"Densities of the transient's sources (A^2/Hz at {terms['f_search'] / 1e6:.3f} MHz): ring"
        f" PMOS side {terms['s_rise']:.3g},",
        f"NMOS side {terms['s_fall']:.3g}, restorer PMOS side {terms['s_rest_rise']:.3g}, NMOS side"
        f" {terms['s_rest_fall']:.3g}.",
        "",
        f"CPU: transient {tran_cpu / 60:.1f} min, jitter bench {bench_cpu / 60:.1f} min"
        f" (wall {wall / 60:.1f} min, the two side by side).",
    ]
    DOC.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except jp.TermsError as err:
        print(f"jitter_xcheck: error: {err}", file=sys.stderr)
        sys.exit(1)
