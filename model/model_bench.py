#!/usr/bin/env python3
"""The model bench: block simulations, the model's fit, the model against the transistors.

    python3 model/model_bench.py                 the command bench "model", in $SIGNOFF_DIR
    python3 model/model_bench.py --fit-only DIR  the block simulations and the fit alone, in DIR:
                                                 writes DIR/bugosc_model_params.svh

Hand-written. It takes signoff's environment of a command bench: SIGNOFF_HEADER and
SIGNOFF_NETLIST (models, corner, cells: each deck gets them after its title line), SIGNOFF_PROCESS
(tt, ss or ff: the model's process), SIGNOFF_VDD and SIGNOFF_TEMP (the run's point; the row
model_agreement runs at 27 C and 1.8 V at each corner), SIGNOFF_DIR (where it works).
1. Block decks (benches/model_*.sp; each writes a table in the run folder): the reference over
   temperature and supply (model_ref), the mirror's ratio at every code (model_mirror), the
   ring against its bias current with supply and temperature ends (model_ring); and, for the
   bench, the transistors' frequency at codes 0, 15, 16, 31, 32, 47, 48, 63 in the analog part
   at the run's point (model_codes).
2. The 8 MHz code: the code whose frequency by the model's equations (fit.frequency, from the
   fit of those three tables) is nearest 8.00 MHz at 27 C and 1.8 V.
3. At that code: the start (pd falling to bias_ok) and the transistors' wake-up, bias_ok's time
   plus 18.5 of the first periods after it (model_wake), and the period jitter estimate, a copy of
   benches/jitter.sp in trim_windows.ctl's list mode at that code (its search skipped) with its
   arithmetic benches/jitter_post.py; both at the run's point.
4. model/fit.py writes bugosc_model_params.svh for SIGNOFF_PROCESS.
5. The model: model/bugosc_model.sv under Icarus (model/model_bench_top.sv), at the process and
   the run's point, gives f_hz, wake_s and jitter_s at the codes and the 8 MHz code.
Printed (name = number lines only; at the run's point, SIGNOFF_VDD and SIGNOFF_TEMP):
   max_err_pct        largest |f_model / f_transistors - 1| over the eight codes, in %
   err_pct_codeC      f_model / f_transistors - 1 at code C, in %
   f_tr_codeC_mhz, f_model_codeC_mhz   the two frequencies at code C, in MHz
   code_8mhz          the 8 MHz code of step 2
   t_start_us         pd falling to bias_ok, transistors (the model's T_START)
   wake_us            the transistors' wake-up at the 8 MHz code (step 3)
   wake_model_us      the model's wake_s there
   jitter_est_ps      the jitter estimate at the 8 MHz code (step 3)
   jitter_model_ps    the model's jitter_s there (JIT_C comes from that same estimate, so the two
                      differ only by the model's frequency error at that code, to the power 1.5)
   own_vdd_v, own_temp_c                   the corner's own supply and temperature
                                           (signoff/bugosc.limits.toml, SIGNOFF_CORNER)
   wake_own_us, wake_model_own_us          the transistors' and the model's wake-up there
   jitter_est_own_ps, jitter_model_own_ps  the jitter estimate and the model's jitter there:
                                           neither was fitted at that point
Simulations run MODEL_JOBS at a time (default 1): the ring and code decks in two parts each
(RING_PARTS and CODES_PARTS below), then the jitter and wake decks at the run's
point and at the corner's own point together. A failed simulation (ngspice's exit status, an
error line in its log, a missing table), a failed fit or model run exits non-zero. CPU: 350-440
CPU-seconds a corner in the runs of `signoff sim ... model` at tt, ss_cold and ff_hot (the ring
deck and the codes each about a third, the jitter estimate about a sixth); the log's notes give
each deck's.
"""
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402  (model/fit.py)

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CODES = (0, 15, 16, 31, 32, 47, 48, 63)
PROCESS_NUMBER = {"tt": 0, "ss": 1, "ff": 2}
TARGET_HZ = 8.0e6
# the corners of the specification, for each corner's own supply and temperature
LIMITS = ROOT / "signoff" / "bugosc.limits.toml"
# a log line that voids a run: ngspice's own errors, the decks' own ('name: error: ...'),
# an aborted analysis
ERROR_LINE = re.compile(r"^\s*error\b|: error:|simulation\(s\) aborted|timestep too small",
                        re.I | re.M)
# the jitter deck's search line, replaced in the copy by list mode at one code
JITTER_SEARCH = "let tw_search = 1"
JITTER_LIST = ("let tw_search = 0\nlet tw_n = 1\nlet tw_codes = vector(8)\nlet tw_codes[0] = {code}\n"
               "let code8 = {code}")
MODEL_LINE = re.compile(r"^model code (\d+) f_hz (\S+) wake_s (\S+) jitter_s (\S+)$", re.M)
# The two longest block decks run in two parts side by side, each in a folder of its own: every
# point and code is a transient of its own, so the parts' tables joined in order are the whole
# deck's. (part folder, the deck's lines replaced)
RING_PARTS = (("ring_a", {"let rg_to = 9": "let rg_to = 5"}),
              ("ring_b", {"let rg_from = 0": "let rg_from = 5"}))
CODES_LIST = "compose tw_codes values 0 15 16 31 32 47 48 63"
CODES_PARTS = (("codes_a", {CODES_LIST: "compose tw_codes values 0 15 16 31",
                            "let tw_n = 8": "let tw_n = 4"}),
               ("codes_b", {CODES_LIST: "compose tw_codes values 32 47 48 63",
                            "let tw_n = 8": "let tw_n = 4"}))


class BenchError(RuntimeError):
    """A simulation, the fit or the model failed."""


def note(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


def compose(deck, header, netlist, subs=None):
    """The deck's text with signoff's header and cells after its title line, its relative
    .include paths made absolute (from the deck's folder), and each subs key (a line of the deck,
    which must occur exactly once) replaced by its value."""
    deck = pathlib.Path(deck)
    text = deck.read_text()
    for old, new in (subs or {}).items():
        n = len(re.findall(rf"^{re.escape(old)}$", text, re.M))
        if n != 1:
            raise BenchError(f"{deck}: the line '{old}' occurs {n} times, not once")
        text = re.sub(rf"^{re.escape(old)}$", lambda _m: new, text, flags=re.M)
    lines = text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        m = re.match(r"^(\.include\s+)(\S+)\s*$", ln, re.I)
        if m and not os.path.isabs(m.group(2)):
            ln = f"{m.group(1)}{(deck.parent / m.group(2)).resolve()}"
        out.append(ln)
    return "\n".join(out) + "\n"


def check_log(name, rc, log):
    """Raises BenchError when ngspice failed: its exit status or an error line in its log."""
    bad = ERROR_LINE.search(log)
    if rc != 0 or bad:
        where = log[bad.start():].splitlines()[0].strip() if bad else "no error line"
        raise BenchError(f"{name}: ngspice exit status {rc}: {where}")


def run_deck(name, deck, folder, env, subs=None):
    """Runs one deck in folder as name.sp (log name.log); returns the log's text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(compose(deck, env["header"], env["netlist"], subs))
    with open(folder / f"{name}.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = rc = os.waitstatus_to_exitcode(status)
    text = (folder / f"{name}.log").read_text(errors="replace")
    check_log(name, rc, text)
    note(f"{name} done, {usage.ru_utime + usage.ru_stime:.0f} CPU-s")
    return text


def run_all(jobs, runs):
    """Runs (name, deck, folder, env, subs) tuples, jobs at a time; every one must succeed."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, *r) for r in runs]
        errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise BenchError("; ".join(str(e) for e in errors))


def join_tables(folder, name, parts):
    """Writes folder/name from the tables of that name in the part folders: their header line
    (the same in each part) once, then each part's rows in the order of parts."""
    folder = pathlib.Path(folder)
    tables = []
    for part in parts:
        path = folder / part / name
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        tables.append(path.read_text().splitlines())
    head = tables[0][0] if tables[0] else ""
    if not head or any(not t or t[0] != head for t in tables):
        raise BenchError(f"{name}: the parts' header lines are missing or differ")
    rows = [ln for t in tables for ln in t[1:]]
    (folder / name).write_text("\n".join([head] + rows) + "\n")


def code_8mhz(params):
    """The code whose frequency by the model's equations is nearest 8.00 MHz at 27 C, 1.8 V;
    ties go to the lower code."""
    return min(range(64), key=lambda c: (abs(fit.frequency(params, c, 1.8, 27.0) - TARGET_HZ), c))


def jitter_estimate(folder):
    """(f_hz, sigma_s) of the jitter deck's run folder, by benches/jitter_post.py."""
    run = subprocess.run([sys.executable, str(BENCHES / "jitter_post.py"), str(folder)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"jitter_post.py: {run.stderr.strip() or run.returncode}")
    figs = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    try:
        return float(figs["f_osc_mhz"]) * 1e6, float(figs["period_jitter_ps"]) * 1e-12
    except (KeyError, ValueError):
        raise BenchError(f"jitter_post.py printed no f_osc_mhz or period_jitter_ps: {run.stdout!r}") from None


def wake_length(f_hz):
    """The wake deck's run (s): pd falls at 0.1 us, 2.5 us for the start (1.0-1.3 us at 27 C and
    1.8 V in the model bench's runs), then 20 periods at f_hz (19 rising edges needed)."""
    return 0.1e-6 + 2.5e-6 + 20.0 / f_hz


def point_decks(folder, header, code, f_hz):
    """The jitter and wake decks at the 8 MHz code, in folder (jitter in folder/jitter)."""
    tstop = wake_length(f_hz)
    return [("jitter", BENCHES / "jitter.sp", pathlib.Path(folder) / "jitter", header,
             {JITTER_SEARCH: JITTER_LIST.format(code=code)}),
            ("model_wake", BENCHES / "model_wake.sp", folder, header,
             {".param model_code = 24": f".param model_code = {code}",
              ".param model_tstop = 6u": f".param model_tstop = {tstop:.3e}"})]


def fit_blocks(folder, env, jobs, with_codes, own=None):
    """Steps 1-4; returns the 8 MHz code. own = (folder, vdd, temp_c): the jitter and wake decks
    at the corner's own point too, beside step 3's (own_point reads them)."""
    folder = pathlib.Path(folder)
    header = {"header": env["header"], "netlist": env["netlist"]}
    runs = []
    if with_codes:
        runs += [("model_codes", BENCHES / "model_codes.sp", folder / p, header, s)
                 for p, s in CODES_PARTS]
    runs += [("model_ring", BENCHES / "model_ring.sp", folder / p, header, s)
             for p, s in RING_PARTS]
    runs += [(n, BENCHES / f"{n}.sp", folder, header, None) for n in ("model_mirror", "model_ref")]
    run_all(jobs, runs)
    join_tables(folder, "model_ring.txt", [p for p, _ in RING_PARTS])
    if with_codes:
        join_tables(folder, "model_codes.txt", [p for p, _ in CODES_PARTS])
    params, _ = fit.fit(folder, parts=(fit.fit_ref, fit.fit_mirror, fit.fit_ring))
    code = code_8mhz(params)
    note(f"the model's 8 MHz code: {code}")
    runs = point_decks(folder, header, code, fit.frequency(params, code, env["vdd"], env["temp"]))
    if own is not None:
        own_dir, vdd, temp_c = own
        own_header = {"header": str(header_at(env["header"], own_dir, vdd, temp_c)),
                      "netlist": env["netlist"]}
        runs += point_decks(own_dir, own_header, code, fit.frequency(params, code, vdd, temp_c))
    run_all(jobs, runs)
    jitter_dir = folder / "jitter"
    f_hz, sigma = jitter_estimate(jitter_dir)
    (pathlib.Path(folder) / "model_jitter.txt").write_text(
        f"code f_hz sigma_s\n{code} {f_hz:.9e} {sigma:.9e}\n")
    if fit.main(["--process", env["process"], str(folder),
                 str(pathlib.Path(folder) / "bugosc_model_params.svh")]) != 0:
        raise BenchError("model/fit.py failed")
    return code


def run_model(folder, process, vdd, temp, code8):
    """The model's lines at the codes and the 8 MHz code: {code: (f_hz, wake_s, jitter_s)}."""
    vvp = pathlib.Path(folder) / "model_bench.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(folder), f"-DPROCESS={PROCESS_NUMBER[process]}",
           f"-DVDD={vdd!r}", f"-DTEMP_C={temp!r}", f"-DCODE8={code8}", "-o", str(vvp),
           str(ROOT / "model" / "model_bench_top.sv"), str(ROOT / "model" / "bugosc_model.sv")]
    build = subprocess.run(cmd, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (pathlib.Path(folder) / "model_bench.log").write_text(run.stdout + run.stderr)
    return parse_model(run.stdout, run.returncode, CODES + (code8,))


def parse_model(text, rc, codes):
    """{code: (f_hz, wake_s, jitter_s)} from the top's lines, one for each of codes in order."""
    rows = MODEL_LINE.findall(text)
    if rc != 0 or [int(r[0]) for r in rows] != list(codes):
        raise BenchError(f"the model printed codes {[r[0] for r in rows]} (exit {rc}), "
                         f"not {list(codes)}")
    out = {}
    for c, *vals in rows:
        try:
            vals = [float(v) for v in vals]
        except ValueError:
            raise BenchError(f"the model's line for code {c} is garbled: {vals}") from None
        if not all(v > 0 and v < float("inf") for v in vals):
            raise BenchError(f"the model's line for code {c} has a value that is not positive")
        out[int(c)] = tuple(vals)
    return out


def agreement(f_model, f_tr):
    """({code: error in %}, the code of the largest |error|) over the transistors' codes."""
    err = {c: 100.0 * (f_model[c] / f_tr[c] - 1) for c in sorted(f_tr)}
    return err, max(err, key=lambda c: abs(err[c]))


def environment():
    env = {}
    for key in ("HEADER", "NETLIST", "PROCESS", "VDD", "TEMP"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set (run as signoff's command bench)")
        env[key.lower()] = value
    env["vdd"], env["temp"] = float(env["vdd"]), float(env["temp"])
    if env["process"] not in PROCESS_NUMBER:
        raise BenchError(f"process {env['process']!r}: the model knows tt, ss and ff only")
    return env


def corner_point(name, limits=LIMITS):
    """(vdd, temp_c) of the specification's corner name (signoff's SIGNOFF_CORNER; a row's
    at-point suffix such as _temp_27_vdd_1.8 is dropped)."""
    try:
        corners = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        raise BenchError(f"{limits}: no corners ({exc})") from None
    for key in (name, name.split("_temp_")[0]):
        for c in corners:
            if c.get("name") == key:
                try:
                    return float(c["vdd"]), float(c["temp"])
                except (KeyError, TypeError, ValueError):
                    raise BenchError(f"{limits}: corner {key} has no vdd or temp") from None
    raise BenchError(f"corner {name!r} is not in {limits}")


def header_at(header, folder, vdd, temp_c):
    """A copy of signoff's header in folder with its .temp and vdd, vddd lines at the point."""
    text = pathlib.Path(header).read_text()
    for pattern, line in ((r"^\.temp\s+\S+$", f".temp {temp_c:g}"),
                          (r"^\.param\s+vdd\s*=\s*\S+$", f".param vdd={vdd:g}"),
                          (r"^\.param\s+vddd\s*=\s*\S+$", f".param vddd={vdd:g}")):
        n = len(re.findall(pattern, text, re.M))
        if n != 1:
            raise BenchError(f"{header}: {n} lines match {pattern!r}, not one")
        text = re.sub(pattern, lambda _m, line=line: line, text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "header.spice"
    out.write_text(text)
    return out


def own_point(folder, env, code8, vdd, temp_c):
    """The transistors' wake-up and jitter estimate at the 8 MHz code at (vdd, temp_c), from the
    decks that fit_blocks ran in folder, and the model's there: (wake_s, wake_model_s, sigma_s,
    jitter_model_s)."""
    folder = pathlib.Path(folder)
    # the model at this point, with the fitted file of the run beside it
    shutil.copyfile(folder.parent / "bugosc_model_params.svh", folder / "bugosc_model_params.svh")
    model = run_model(folder, env["process"], vdd, temp_c, code8)
    _, sigma = jitter_estimate(folder / "jitter")
    wake, _ = fit.read_table(folder, "wake", ("code", "t_start_s", "wake_s", "period_s"))
    return wake["wake_s"][0], model[code8][1], sigma, model[code8][2]


def main(argv):
    jobs = int(os.environ.get("MODEL_JOBS", "1"))
    try:
        env = environment()
        if len(argv) == 3 and argv[1] == "--fit-only":
            folder = pathlib.Path(argv[2]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            fit_blocks(folder, env, jobs, with_codes=False)
            return 0
        if len(argv) != 1:
            raise BenchError("usage: model_bench.py [--fit-only DIR]")
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        # the corner's own supply and temperature (the row's runs are at 27 C and 1.8 V, where
        # JIT_C and T_START are fitted): a comparison that the fit has not seen
        own_vdd, own_temp = corner_point(os.environ.get("SIGNOFF_CORNER", ""))
        code8 = fit_blocks(folder, env, jobs, with_codes=True,
                           own=(folder / "own_point", own_vdd, own_temp))
        model = run_model(folder, env["process"], env["vdd"], env["temp"], code8)
        codes, _ = fit.read_table(folder, "codes", ("code", "f_hz"))
        f_tr = dict(zip(codes["code"].astype(int), codes["f_hz"]))
        if sorted(f_tr) != list(CODES):
            raise BenchError(f"model_codes.txt holds codes {sorted(f_tr)}, not {list(CODES)}")
        err, worst = agreement({c: model[c][0] for c in CODES}, f_tr)
        wake, _ = fit.read_table(folder, "wake", ("code", "t_start_s", "wake_s", "period_s"))
        jit, _ = fit.read_table(folder, "jitter")
        own = own_point(folder / "own_point", env, code8, own_vdd, own_temp)
    except (BenchError, fit.FitError, KeyError, ValueError, OSError) as exc:
        print(f"model_bench: error: {exc}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"simulations and model: {cpu.ru_utime + cpu.ru_stime:.0f} CPU-s")
    print(f"max_err_pct = {abs(err[worst]):.4g}")
    for c in CODES:
        print(f"err_pct_code{c} = {err[c]:.4g}")
        print(f"f_tr_code{c}_mhz = {f_tr[c] / 1e6:.6g}")
        print(f"f_model_code{c}_mhz = {model[c][0] / 1e6:.6g}")
    print(f"code_8mhz = {code8}")
    print(f"t_start_us = {wake['t_start_s'][0] * 1e6:.4g}")
    print(f"wake_us = {wake['wake_s'][0] * 1e6:.4g}")
    print(f"wake_model_us = {model[code8][1] * 1e6:.4g}")
    print(f"jitter_est_ps = {jit['sigma_s'][0] * 1e12:.4g}")
    print(f"jitter_model_ps = {model[code8][2] * 1e12:.4g}")
    print(f"own_vdd_v = {own_vdd:g}")
    print(f"own_temp_c = {own_temp:g}")
    print(f"wake_own_us = {own[0] * 1e6:.4g}")
    print(f"wake_model_own_us = {own[1] * 1e6:.4g}")
    print(f"jitter_est_own_ps = {own[2] * 1e12:.4g}")
    print(f"jitter_model_own_ps = {own[3] * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
