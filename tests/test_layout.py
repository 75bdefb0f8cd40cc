"""Tests of layout/core.py's own code: the netlist reader, the centroid check, and a whole draw
of the core netlist (which needs klayout.db in $PYTHON_EXE, or python3 without it, as `make` does)."""
import importlib
import os
import re
import subprocess
import sys
import types

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
NETLIST = os.path.join(ROOT, "ip", "bugosc_core.spice")

try:
    import klayout.db  # noqa: F401
except ImportError:      # the reader and the check need no layout: a stand-in lets core import
    sys.modules.setdefault("klayout", types.ModuleType("klayout"))
    sys.modules.setdefault("klayout.db", types.ModuleType("klayout.db"))
    sys.modules["klayout"].db = sys.modules["klayout.db"]
sys.path.insert(0, os.path.join(ROOT, "layout"))
core = importlib.import_module("core")


def write(tmp_path, body, ports="vdda vssa a b"):
    p = tmp_path / "n.spice"
    p.write_text(f"* test\n.subckt bugosc_core {ports}\n{body}\n.ends bugosc_core\n")
    return str(p)


def test_reader_knows_the_core_netlist():
    ports, devs = core.read_netlist(NETLIST)
    text = open(NETLIST).read()
    assert ports[:4] == ["vdda", "vssa", "pd", "pd_b"] and "ring_out" in ports
    assert len(devs) == len(re.findall(r"^X", text, re.M))
    mpd = next(d for d in devs if d["name"] == "XMPD")
    assert (mpd["k"], mpd["w"], mpd["l"], mpd["d"], mpd["g"], mpd["s"], mpd["b"]) == \
        ("p", 8.0, 2.0, "vbp", "vbp", "vdda", "vdda")
    mnd = next(d for d in devs if d["name"] == "XMND")
    assert (mnd["k"], mnd["w"], mnd["l"]) == ("n", 8.0, 10.0)


def test_reader_joins_continuation_lines(tmp_path):
    p = write(tmp_path, "XM1 a b vssa vssa sky130_fd_pr__nfet_01v8\n+ w=0.5 l=0.3 ad=0 as=0 pd=0 ps=0",
              "vdda vssa\n+ a b")
    ports, devs = core.read_netlist(p)
    assert ports == ["vdda", "vssa", "a", "b"]
    assert (devs[0]["w"], devs[0]["l"], devs[0]["g"]) == (0.5, 0.3, "b")


@pytest.mark.parametrize("line", [
    "R1 a b 10k",                                                   # not a MOS
    "XM1 a b vssa vssa sky130_fd_pr__res_high_po w=0.69 l=10",      # a model it cannot draw
    "XM1 a b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 m=2",        # m= (units are instances)
    "XM1 a b vssa vssa sky130_fd_pr__nfet_01v8 l=1",                # no w
    "XM1 a b vssa vssa sky130_fd_pr__nfet_01v8 w=1u l=1",           # a unit suffix
    "XM1 a b vssa vssa sky130_fd_pr__nfet_01v8 w=0.3 l=1",          # under the kit's width
])
def test_reader_refuses_what_it_cannot_draw(tmp_path, line):
    with pytest.raises(SystemExit) as e:
        core.read_netlist(write(tmp_path, line))
    assert e.value.code not in (0, None)


def test_reader_fails_on_a_missing_cell(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(".subckt other a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(SystemExit):
        core.read_netlist(str(p))
    with pytest.raises(SystemExit):
        core.read_netlist(str(tmp_path / "missing.spice"))


def test_centroid_offsets_known_answer():
    # group a: units at x 0 and 12 about a centre at 6: no offset; group b: 3 um left, 4 um up
    figs = core.centroids({"a": [(0, 10), (12, 10)], "b": [(0, 14), (6, 14)]}, (6, 10), (6, 8))
    assert [(k, n) for k, n, _, _ in figs] == [("a", 2), ("b", 2)]
    assert figs[0][2:] == (0, 0)
    assert figs[1][2:] == (-3, 4)


@pytest.mark.parametrize("pts", [[(12.5, 10)], [(-0.5, 10)], [(6, 18.5)], [(6, 1.5)]])
def test_centroid_more_than_a_pitch_off_fails_either_side(pts):
    with pytest.raises(SystemExit):
        core.centroids({"a": pts}, (6, 10), (6, 8))
    core.centroids({"a": [(11.9, 10)], "b": [(0.1, 10)], "c": [(6, 17.9)], "d": [(6, 2.1)]},
                   (6, 10), (6, 8))


def draw(tmp_path, netlist):
    gds = tmp_path / "core.gds"
    r = subprocess.run([os.environ.get("PYTHON_EXE") or "python3",
                        os.path.join(ROOT, "layout", "core.py"), netlist, str(gds)],
                       capture_output=True, text=True)
    return r, gds


def test_draws_the_core_with_every_group_at_the_centre(tmp_path):
    r, gds = draw(tmp_path, NETLIST)
    assert r.returncode == 0, r.stderr
    assert gds.stat().st_size > 100000
    n = len(re.findall(r"^X", open(NETLIST).read(), re.M))
    assert f"bugosc_core: {n} devices" in r.stdout
    cen = re.findall(r"(\d+) units: ([-+]\d+\.\d+) um, ([-+]\d+\.\d+) um", r.stdout)
    assert sum(int(c) for c, _, _ in cen) == len(re.findall(r"^XMU_", open(NETLIST).read(), re.M))
    assert all(abs(float(x)) < 1e-3 and abs(float(y)) < 1e-3 for _, x, y in cen)
    assert re.search(r"area \d+\.\d+ x \d+\.\d+ um = \d+ um2", r.stdout)


def test_draw_fails_on_a_unit_without_its_switch(tmp_path):
    text = open(NETLIST).read()
    bad = tmp_path / "bad.spice"
    bad.write_text(re.sub(r"^XMS_b0 .*\n", "", text, flags=re.M))
    r, _ = draw(tmp_path, str(bad))
    assert r.returncode != 0 and "XMU_b0 has no source switch" in r.stderr


def test_draw_fails_with_two_odd_groups(tmp_path):
    text = open(NETLIST).read()
    bad = tmp_path / "bad.spice"
    bad.write_text(re.sub(r"^XM[US]_s1 .*\n", "", text, flags=re.M))   # sense: 1 unit, bit 0: 1
    r, _ = draw(tmp_path, str(bad))
    assert r.returncode != 0 and "odd" in r.stderr
