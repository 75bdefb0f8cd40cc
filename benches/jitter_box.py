#!/usr/bin/env python3
"""The jitter estimate over the supply and temperature box (`make sweep-jitter-box`).

Hand-written. Runs the jitter bench (benches/jitter.sp, its figures from benches/jitter_post.py)
with signoff sim at each process corner of the lock with its passives, tt, ss_cold (ss, high
resistors and capacitors) and ff_hot (ff, low), at 1.62 and 1.98 V by -40 and 85 C and at 27 C,
1.8 V (`--at` replaces the corner's supply and temperature; the 8 MHz code is found at 27 C,
1.8 V in every run), and writes doc/jitter_box.md: every run's terms and the worst point of each
process corner. A run that fails is listed as failed and makes the exit status non-zero.
"""
import os
import pathlib
import re
import subprocess
import sys
import time

import jitter_post as jp

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "jitter_box"
DOC = ROOT / "doc" / "jitter_box.md"
PROCESSES = (("tt", "tt, typical R and C"), ("ss_cold", "ss, high R and C"),
             ("ff_hot", "ff, low R and C"))
SWEEPS = (("box", ["--at", "vdd=1.62,1.98", "--at", "temp=-40,85"]),
          ("nom", ["--at", "vdd=1.8", "--at", "temp=27"]))
JOBS = os.environ.get("JITTER_BOX_JOBS", "2")   # simulations at a time
TERMS = ("period_jitter_ps", "stage_term_ps", "bias_white_ps", "bias_flicker_ps",
         "starve_flicker_ps", "restorer_ps")


def worst_run(rows):
    """The run with the largest period jitter among those that gave figures (None if none did)."""
    good = [r for r in rows if r[3] is not None]
    if not good:
        return None
    return max(good, key=lambda r: r[3]["period_jitter_ps"])


def netlists_as_run(folder=None):
    """Which blocks the runs simulated extracted and which as schematics (signoff's netlists/)."""
    folder = OUT / "box" / "netlists" if folder is None else folder
    names = sorted(p.name for p in folder.glob("*.spice")) if folder.is_dir() else []
    if not names:
        raise jp.TermsError(f"{folder} holds no netlists")
    ext = [n[:-6] for n in names if not n.endswith(".schematic.spice")]
    sch = [n[:-len(".schematic.spice")] for n in names if n.endswith(".schematic.spice")]
    return (f"extracted {', '.join(ext) or 'none'}; schematic {', '.join(sch) or 'none'}")


def point_of(run_sp):
    """Supply and temperature of a run, from its deck."""
    text = run_sp.read_text()
    vdd = re.search(r"^\.param vdd=([-0-9.eE+]+)", text, re.M)
    temp = re.search(r"^\.temp ([-0-9.eE+]+)", text, re.M)
    if not vdd or not temp:
        raise jp.TermsError(f"{run_sp} names no supply or temperature")
    return float(vdd.group(1)), float(temp.group(1))


def collect(spec):
    """Every run folder of the jitter bench under spec: (corner, vdd, temp, figures or error)."""
    rows = []
    for folder in sorted((spec / "jitter").iterdir()):
        corner = next((c for c, _ in sorted(PROCESSES, key=lambda p: -len(p[0]))
                       if folder.name.startswith(c)), None)
        if corner is None or not (folder / "run.sp").is_file():
            continue
        vdd, temp = point_of(folder / "run.sp")
        try:
            fig = jp.analyse(str(folder))
            code = re.search(r"^code_8mhz = (\d+)", (folder / "run.log").read_text(), re.M)
            fig["code_8mhz"] = int(code.group(1)) if code else None
            rows.append((corner, vdd, temp, fig, None, folder))
        except (jp.TermsError, OSError) as err:
            rows.append((corner, vdd, temp, None, str(err), folder))
    return rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    commands, status, rows = [], 0, []
    start = time.time()
    cpu0 = os.times()
    for name, at in SWEEPS:
        out = (OUT / name).relative_to(ROOT)
        cmd = ["signoff", "sim", "signoff/bugosc.toml", "jitter", "--corner",
               ",".join(c for c, _ in PROCESSES), *at, "--samples", "0", "-j", JOBS,
               "--out", str(out)]
        commands.append(" ".join(cmd))
        with open(OUT / f"{name}.log", "w") as log:
            rc = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        status = status or rc
        spec = ROOT / out / "spec"
        if (spec / "jitter").is_dir():
            rows += collect(spec)
    cpu1 = os.times()
    cpu = (cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system)
    failed = [r for r in rows if r[3] is None]
    if len(rows) != len(PROCESSES) * 5 or failed:
        status = status or 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Period jitter over the supply and temperature box",
        "",
        f"Made by `make sweep-jitter-box` (commit {commit}"
        f"{', with uncommitted changes' if dirty else ''}): benches/jitter_box.py ran",
        "",
    ]
    lines += [f"    {c}" for c in commands]
    lines += [
        "",
        f"Netlists as run: {netlists_as_run()}. Each run is the jitter bench (an estimate from"
        " .noise, not a transient measurement):",
        "the 8 MHz code found at 27 C, 1.8 V at the run's process corner, then the ring at the run's"
        " supply",
        "and temperature; terms in ps (stage, bias white, bias flicker, starve flicker, restorer;"
        " total their",
        "root-sum-square). The kit's res_high_po has no flicker model: the poly resistors' flicker"
        " is not in",
        f"the bias flicker term. {len(rows)} runs, {len(failed)} failed; CPU {cpu / 60:.1f} min,"
        f" wall {(time.time() - start) / 60:.1f} min (-j {JOBS}).",
        "",
    ]
    worst = []
    for corner, label in PROCESSES:
        mine = sorted((r for r in rows if r[0] == corner), key=lambda r: (r[1], r[2]))
        lines += [f"## {corner} ({label})", "",
                  "| vdd (V) | temp (C) | code | f (MHz) | total | stage | bias white | bias flicker"
                  " | starve flicker | restorer | share rising | share falling |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for _, vdd, temp, fig, err, folder in mine:
            if fig is None:
                lines.append(f"| {vdd:g} | {temp:g} | failed: {err} |||||||||")
                continue
            lines.append(f"| {vdd:g} | {temp:g} | {fig['code_8mhz']} | {fig['f_osc_mhz']:.3f} | "
                         + " | ".join(f"{fig[t]:.1f}" for t in TERMS)
                         + f" | {fig['share_rise']:.3f} | {fig['share_fall']:.3f} |")
        w = worst_run(mine)
        if w is not None:
            worst.append((corner, w))
            lines += ["", f"Worst at {corner}: {w[3]['period_jitter_ps']:.1f} ps at {w[1]:g} V,"
                      f" {w[2]:g} C (run folder {w[5].relative_to(ROOT)}).", ""]
        else:
            lines += ["", f"No run at {corner} gave figures.", ""]
    if worst:
        corner, w = max(worst, key=lambda cw: cw[1][3]["period_jitter_ps"])
        lines += [f"Worst of the box: {w[3]['period_jitter_ps']:.1f} ps at {corner}, {w[1]:g} V,"
                  f" {w[2]:g} C (row jitter: at most 250 ps; stretch 120 ps)."]
    DOC.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except jp.TermsError as err:
        print(f"jitter_box: error: {err}", file=sys.stderr)
        sys.exit(1)
