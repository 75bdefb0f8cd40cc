#!/usr/bin/env python3
"""Writes doc/datasheet.md from its template and one signoff run of bugosc.

    python3 doc/datasheet_fill.py --run RUN_DIR [--core CORE_RUN_DIR] [--label TEXT]
        [--absent BENCH ...] [--template doc/datasheet.md.in] [--out doc/datasheet.md]

Hand-written. RUN_DIR is the output folder of `signoff run signoff/bugosc.toml` (or of `signoff
sim ... --out`), CORE_RUN_DIR that of `signoff run signoff/core.toml`; LABEL says which run it
was (for example the commit). The template is Markdown with markers, each replaced by a figure
and followed in the output by <!--fig:WHAT--> naming where the figure came from:

  {{fig:BENCH.NAME@FOLDER}}   a figure printed by a run: the `NAME = number` line of
                              RUN_DIR/spec/BENCH/FOLDER/ (run.log, post.log or command.log)
  {{row:ROW@WHERE}}           a row's value from RUN_DIR/spec/values.csv at that Where
  {{rowmax:ROW}}, {{rowmin:ROW}}, {{rowmax:ROW@PREFIX}}, {{rowmin:ROW@PREFIX}}
                              the greatest or least value of a row over its Wheres (or those that
                              start with PREFIX, for example "ss_cold sample")
  {{rowmax_where:...}}, {{rowmin_where:...}}   the Where of that value
  {{rowcount:ROW@PREFIX}}     how many values the row has there
  {{status:ROW}}              signoff's verdict on a row in RUN_DIR/report.json: met, missed
                              (and whether signoff/pending lists it), not measured; a stretch row's
                              from its note: met (stretch) or missed (stretch)
  {{core:NAME}}               a figure of CORE_RUN_DIR/report.json (bugosc_core.area_um2)
  {{doc:FILE#REGEX}}          group 1 of the one match of REGEX in FILE (a committed document,
                              by its path from the project's root)
  {{doctable:FILE#ROW#COLUMN}}  the cell in COLUMN of the one table row of FILE whose first cell
                              starts with ROW
  {{run}}, {{core_run}}, {{label}}, {{netlists}}   the run folders as given, LABEL, and the
                              netlists that the run simulated (from RUN_DIR/netlists)
A number takes a format after %, as in {{row:drift@tt%.1f}}; by default four significant digits,
never an exponent. A part of the template between <!--bench:NAME--> and <!--/bench:NAME--> needs
that bench: with --absent NAME (allowed only when RUN_DIR has no folder of that bench) it is
replaced by a line saying that the run has no such bench. Anything missing or garbled (a file, a
figure, a row, a value that is not a finite number, a marker it does not know, a match that is
not one) stops it with a message and exit status 1, and then it writes nothing.
"""
import argparse
import csv
import json
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import plots  # noqa: E402  (doc/plots.py: the run folder's readers)

ROOT = pathlib.Path(__file__).resolve().parents[1]
KINDS = ("fig", "row", "rowmax", "rowmin", "rowmax_where", "rowmin_where", "rowcount", "status",
         "core", "doc", "doctable", "run", "core_run", "label", "netlists")
MARKER = re.compile(r"\{\{([a-z_]+)(?::(.*?))?\}\}")
BLOCK = re.compile(r"<!--bench:([A-Za-z0-9_]+)-->(.*?)<!--/bench:\1-->", re.S)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class FillError(RuntimeError):
    """A figure, file or marker that the datasheet needs is missing or garbled."""


def sig(value, digits=4):
    """value to `digits` significant digits, in plain notation."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    text = f"{round(value, decimals):.{decimals}f}"
    return "0" if float(text) == 0 else text


def number_text(value, fmt):
    if not fmt:
        return sig(value)
    try:
        return format(value, fmt)
    except ValueError as err:
        raise FillError(f"format {fmt!r}: {err}") from None


def read_values(run):
    """{row: [(where, value), ...]} from RUN_DIR/spec/values.csv, in the file's order."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as fh:
            rows = list(csv.reader(fh))
    except OSError as err:
        raise FillError(f"cannot read {path}: {err}") from err
    if not rows or rows[0] != VALUES_HEADER:
        raise FillError(f"{path}: header {rows[0] if rows else None}, not {VALUES_HEADER}")
    out, seen = {}, {}
    for n, r in enumerate(rows[1:], 2):
        if len(r) != len(VALUES_HEADER):
            raise FillError(f"{path} line {n}: {len(r)} fields, not {len(VALUES_HEADER)}")
        row, where, text = r[0], r[1], r[2]
        try:
            value = float(text)
        except ValueError:
            raise FillError(f"{path} line {n}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FillError(f"{path} line {n}: value {text!r} is not finite")
        if (row, where) in seen and seen[row, where] != value:
            raise FillError(f"{path}: row {row} at {where!r} has two values")
        if (row, where) not in seen:
            seen[row, where] = value
            out.setdefault(row, []).append((where, value))
    return out


def pick(values, row, prefix, which):
    """(where, value) of the greatest or least value of a row, over Wheres starting with prefix.

    Of equal values the first in the file counts."""
    pairs = [(w, v) for w, v in values.get(row, []) if w.startswith(prefix)]
    if not pairs:
        raise FillError(f"values.csv has no value of row {row}"
                        + (f" at a Where starting with {prefix!r}" if prefix else ""))
    best = pairs[0]
    for w, v in pairs[1:]:
        if (v > best[1]) if which == "max" else (v < best[1]):
            best = (w, v)
    return best


def table_cell(path, row, column):
    """The cell of COLUMN in the one Markdown table row of a file whose first cell starts with
    ROW."""
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise FillError(f"cannot read {path}: {err}") from err
    header, hits = None, []
    for line in lines:
        if not line.startswith("|"):
            header = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if all(set(c) <= set("-: ") for c in cells):
            continue
        if cells and cells[0].startswith(row):
            hits.append((header, cells))
    if len(hits) != 1:
        raise FillError(f"{path}: {len(hits)} table rows start with {row!r}, not one")
    header, cells = hits[0]
    if column not in header:
        raise FillError(f"{path}: the table of row {row!r} has no column {column!r}")
    i = header.index(column)
    if i >= len(cells) or not cells[i]:
        raise FillError(f"{path}: row {row!r} has no value in column {column!r}")
    return cells[i]


def doc_match(path, pattern):
    try:
        text = path.read_text()
    except OSError as err:
        raise FillError(f"cannot read {path}: {err}") from err
    try:
        found = list(re.finditer(pattern, text, re.M))
    except re.error as err:
        raise FillError(f"pattern {pattern!r}: {err}") from None
    if len(found) != 1:
        raise FillError(f"{path}: {len(found)} matches of {pattern!r}, not one")
    if found[0].re.groups < 1:
        raise FillError(f"pattern {pattern!r} has no group")
    return found[0].group(1)


class Filler:
    def __init__(self, run, core=None, label=None, root=ROOT):
        self.run = pathlib.Path(run)
        self.core = pathlib.Path(core) if core else None
        self.label = label
        self.root = pathlib.Path(root)
        self._values = None
        self._core = None
        self._report = None

    def values(self):
        if self._values is None:
            self._values = read_values(self.run)
        return self._values

    def core_figures(self):
        if self._core is None:
            if self.core is None:
                raise FillError("the template asks for a figure of the core's run: give --core")
            path = self.core / "report.json"
            try:
                self._core = json.loads(path.read_text())["figures"]
            except (OSError, ValueError, KeyError, TypeError) as err:
                raise FillError(f"cannot read the figures of {path}: {err}") from err
        return self._core

    def spec_check(self):
        if self._report is None:
            path = self.run / "report.json"
            try:
                self._report = json.loads(path.read_text())["checks"]["spec"]
                items, notes = self._report["items"], self._report.get("notes", [])
                if not isinstance(items, list) or not isinstance(notes, list):
                    raise TypeError("items or notes is not a list")
            except (OSError, ValueError, KeyError, TypeError) as err:
                raise FillError(f"cannot read the spec check of {path}: {err}") from err
        return self._report

    def status(self, row):
        """signoff's verdict on a row: met, missed, missed (pending), not measured, no verdict
        (signoff's error: runs without a value); stretch rows from their note."""
        spec = self.spec_check()
        items = [it for it in spec["items"] if isinstance(it, dict) and it.get("name") == row]
        if len(items) > 1:
            raise FillError(f"{self.run / 'report.json'}: row {row} judged {len(items)} times")
        if items:
            it = items[0]
            status, text = it.get("status"), str(it.get("text", ""))
            if status == "pass":
                return "met"
            if status == "fail" and text.startswith("there is no"):
                return "not measured"
            if status == "fail":
                return "missed, on signoff/pending" if it.get("pending") else "missed"
            if status == "error":
                return "no verdict in this run (some of its runs gave no value)"
            raise FillError(f"{self.run / 'report.json'}: row {row} has status {status!r}")
        notes = [n for n in spec.get("notes", [])
                 if isinstance(n, str) and n.startswith(f"stretch row {row}, ")]
        if len(notes) == 1:
            m = re.match(rf"stretch row {re.escape(row)}, (met|missed)\b", notes[0])
            if m:
                return f"{m.group(1)} (stretch)"
        raise FillError(f"{self.run / 'report.json'}: no verdict on row {row}")

    def doc_path(self, name):
        path = (self.root / name).resolve()
        if not path.is_file():
            raise FillError(f"{name}: no such document under {self.root}")
        return path

    def marker(self, kind, arg):
        """(text, provenance or None) for one marker."""
        if kind not in KINDS:
            raise FillError(f"unknown marker {{{{{kind}}}}}")
        arg = arg or ""
        fmt = ""
        if kind in ("fig", "row", "rowmax", "rowmin", "core") and "%" in arg:
            arg, fmt = arg.rsplit("%", 1)
        if kind == "run":
            return str(self.run), None
        if kind == "core_run":
            if self.core is None:
                raise FillError("the template names the core's run: give --core")
            return str(self.core), None
        if kind == "label":
            if not self.label:
                raise FillError("the template asks for the run's label: give --label")
            return self.label, None
        if kind == "netlists":
            try:
                return plots.netlist_note(self.run), None
            except plots.PlotError as err:
                raise FillError(str(err)) from None
        if kind == "fig":
            bench_name, sep, folder = arg.partition("@")
            bench, dot, name = bench_name.partition(".")
            if not (sep and dot and bench and name and folder):
                raise FillError(f"{{{{fig:{arg}}}}}: write BENCH.NAME@FOLDER")
            path = self.run / "spec" / bench / folder
            if not path.is_dir():
                raise FillError(f"{path}: no such run folder")
            try:
                value = plots.figure(path, name)
            except plots.PlotError as err:
                raise FillError(str(err)) from None
            return number_text(value, fmt), f"{bench}.{name}@{folder}"
        if kind == "row":
            row, sep, where = arg.partition("@")
            if not (sep and row and where):
                raise FillError(f"{{{{row:{arg}}}}}: write ROW@WHERE")
            found = [v for w, v in self.values().get(row, []) if w == where]
            if not found:
                raise FillError(f"values.csv has no value of row {row} at {where!r}")
            return number_text(found[0], fmt), f"{row}@{where}"
        if kind in ("rowmax", "rowmin", "rowmax_where", "rowmin_where"):
            row, _, prefix = arg.partition("@")
            which = "max" if kind.startswith("rowmax") else "min"
            where, value = pick(self.values(), row, prefix, which)
            if kind.endswith("_where"):
                return where, None
            return number_text(value, fmt), f"{row}@{where}"
        if kind == "rowcount":
            row, _, prefix = arg.partition("@")
            n = sum(1 for w, _ in self.values().get(row, []) if w.startswith(prefix))
            if n == 0:
                raise FillError(f"values.csv has no value of row {row} at {prefix!r}")
            return str(n), None
        if kind == "status":
            if not arg:
                raise FillError("{{status:ROW}}: name the row")
            return self.status(arg), None
        if kind == "core":
            figs = self.core_figures()
            if arg not in figs:
                raise FillError(f"{self.core / 'report.json'}: no figure {arg}")
            try:
                value = float(figs[arg])
            except (TypeError, ValueError):
                raise FillError(f"{self.core / 'report.json'}: {arg} is not a number") from None
            if not math.isfinite(value):
                raise FillError(f"{self.core / 'report.json'}: {arg} is not finite")
            return number_text(value, fmt), f"core:{arg}"
        if kind == "doc":
            name, sep, pattern = arg.partition("#")
            if not (sep and pattern):
                raise FillError(f"{{{{doc:{arg}}}}}: write FILE#REGEX")
            return doc_match(self.doc_path(name), pattern), name
        if kind == "doctable":
            parts = arg.split("#")
            if len(parts) != 3 or not all(parts):
                raise FillError(f"{{{{doctable:{arg}}}}}: write FILE#ROW#COLUMN")
            return table_cell(self.doc_path(parts[0]), parts[1], parts[2]), parts[0]
        raise FillError(f"unknown marker {{{{{kind}}}}}")

    def fill(self, template, absent=()):
        absent = list(absent)
        blocks = {m.group(1) for m in BLOCK.finditer(template)}
        for bench in absent:
            if bench not in blocks:
                raise FillError(f"--absent {bench}: the template has no block for that bench")
            if (self.run / "spec" / bench).exists():
                raise FillError(f"--absent {bench}: {self.run / 'spec' / bench} exists: the "
                                f"bench ran, so its figures are used")

        def block(m):
            if m.group(1) in absent:
                return (f"*Not in this run: {self.run} has no run of the {m.group(1)} bench; "
                        f"these figures come with a run that has one.*")
            return m.group(2)

        text = BLOCK.sub(block, template)
        stray = re.search(r"<!--/?bench:[^>]*-->", text)
        if stray:
            raise FillError(f"unmatched block marker {stray.group(0)}")

        def one(m):
            value, source = self.marker(m.group(1), m.group(2))
            return value + (f"<!--fig:{source}-->" if source else "")

        out = MARKER.sub(one, text)
        left = re.search(r"\{\{|\}\}", out)
        if left:
            near = out[max(0, left.start() - 30):left.end() + 30]
            raise FillError(f"a marker is garbled near {near!r}")
        return out


def header(template_name, run, label):
    return (f"<!-- generated by doc/datasheet_fill.py from {template_name}; do not edit -->\n",
            f"*Generated by doc/datasheet_fill.py from {template_name} and the run folder "
            f"{run}{f' ({label})' if label else ''}; do not edit.*\n")


def main(argv):
    ap = argparse.ArgumentParser(prog="doc/datasheet_fill.py", description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="signoff output folder of signoff/bugosc.toml")
    ap.add_argument("--core", help="signoff output folder of signoff/core.toml")
    ap.add_argument("--label", help="which run it was, for the header")
    ap.add_argument("--absent", action="append", default=[], metavar="BENCH",
                    help="a bench that this run does not have (its template block is replaced)")
    ap.add_argument("--template", default=str(ROOT / "doc" / "datasheet.md.in"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = ap.parse_args(argv[1:])
    try:
        if not (pathlib.Path(args.run) / "spec").is_dir():
            raise FillError(f"{args.run}: no spec folder (not a signoff output folder)")
        template_path = pathlib.Path(args.template)
        try:
            template = template_path.read_text()
        except OSError as err:
            raise FillError(f"cannot read {template_path}: {err}") from err
        body = Filler(args.run, args.core, args.label).fill(template, args.absent)
        try:
            name = str(template_path.resolve().relative_to(ROOT))
        except ValueError:
            name = str(template_path)
        comment, visible = header(name, args.run, args.label)
        lines = body.splitlines(keepends=True)
        if lines and lines[0].startswith("# "):
            text = comment + lines[0] + "\n" + visible + "".join(lines[1:])
        else:
            text = comment + visible + "\n" + body
        out = pathlib.Path(args.out)
        tmp = out.with_name(out.name + ".tmp")
        tmp.write_text(text)
        tmp.replace(out)
    except (FillError, OSError) as err:
        print(f"datasheet_fill.py: error: {err}", file=sys.stderr)
        return 1
    print(f"datasheet_fill.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
