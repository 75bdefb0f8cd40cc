"""Tests of model/model_bench.py's own parts (the model bench: block decks, fit, model, transistors)
and of the model's block decks' circuit (benches/model_analog.inc)."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import model_bench as mb  # noqa: E402

KNOWN = {"IREF_A": 2.0e-6, "IREF_TEXP": 0.9, "IREF_VCO": 0.04, "MIR_A0": 0.8, "MIR_A1": 0.025,
         "RING_K": 2.9e6, "RING_ALPHA": 1.0, "RING_I0": 0.0, "RING_VCO": -1.0, "RING_TCO": -4e-4}


def subckt(text, name):
    """The lines of .subckt name (continuations joined), without its .subckt and .ends lines and
    comments; each line's trailing '$' comment dropped."""
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, re.M | re.S).group(0)
    joined = re.sub(r"\n\+", " ", body)
    lines = [re.sub(r"\s*\$.*$", "", ln).split() for ln in joined.splitlines()
             if ln.strip() and not ln.startswith("*")]
    return [" ".join(ln) for ln in lines[1:-1]], " ".join(lines[0][2:])


def test_block_decks_analog_part_is_the_tops():
    # bugosc_analog_m is bugosc_analog with one ammeter in the reference's output line
    top, top_ports = subckt((ROOT / "ip" / "bugosc.spice").read_text(), "bugosc_analog")
    inc, inc_ports = subckt((ROOT / "benches" / "model_analog.inc").read_text(), "bugosc_analog_m")
    assert inc_ports == top_ports
    assert "Vamr iref_r iref 0" in inc
    inc = [ln for ln in inc if ln != "Vamr iref_r iref 0"]
    xref = [ln for ln in top if ln.startswith("Xref ")]
    assert len(xref) == 1 and " iref " in xref[0]
    assert inc == [ln.replace(" iref ", " iref_r ", 1) if ln.startswith("Xref ") else ln for ln in top]


def test_compose_puts_header_and_cells_after_the_title(tmp_path):
    deck = tmp_path / "benches" / "d.sp"
    deck.parent.mkdir()
    deck.write_text("d: a deck\n.include ../ip/x.spice\n.include /abs/y.inc\nlet a = 1\n.end\n")
    text = mb.compose(deck, "/h/header.spice", "/h/cells.spice", {"let a = 1": "let a = 2"})
    assert text.splitlines() == [
        "d: a deck", ".include /h/header.spice", ".include /h/cells.spice",
        f".include {(tmp_path / 'ip' / 'x.spice').resolve()}", ".include /abs/y.inc",
        "let a = 2", ".end"]


@pytest.mark.parametrize("body", ["d: a deck\nlet b = 1\n", "d: a deck\nlet a = 1\nlet a = 1\n"])
def test_compose_needs_each_substituted_line_once(tmp_path, body):
    deck = tmp_path / "d.sp"
    deck.write_text(body)
    with pytest.raises(mb.BenchError):
        mb.compose(deck, "h", "c", {"let a = 1": "let a = 2"})


def test_the_decks_carry_the_lines_the_bench_replaces(tmp_path):
    # the jitter deck's search line and the wake deck's code line, each once
    jit = mb.compose(ROOT / "benches" / "jitter.sp", "h", "c",
                     {mb.JITTER_SEARCH: mb.JITTER_LIST.format(code=23)})
    assert "let tw_codes[0] = 23\nlet code8 = 23" in jit and mb.JITTER_SEARCH not in jit
    wake = mb.compose(ROOT / "benches" / "model_wake.sp", "h", "c",
                      {".param model_code = 24": ".param model_code = 17",
                       ".param model_tstop = 6u": ".param model_tstop = 5.1e-06"})
    assert ".param model_code = 17" in wake and ".param model_tstop = 5.1e-06" in wake


@pytest.mark.parametrize("rc, log, bad", [
    (0, "Circuit: x\nmodel_ring: point 0 f_hz 5e6\n", False),
    (1, "Circuit: x\n", True),
    (0, "Circuit: x\nError: no such vector v(x)\n", True),
    (0, "trim_windows: error: code 0 not settled\n", True),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-7\n", True),
    (0, "tran simulation(s) aborted\n", True),
])
def test_check_log(rc, log, bad):
    if bad:
        with pytest.raises(mb.BenchError):
            mb.check_log("x", rc, log)
    else:
        mb.check_log("x", rc, log)


def model_text(codes, f=lambda c: 4e6 + 1e5 * c):
    return "".join(f"model code {c} f_hz {f(c):.9e} wake_s 3.0e-06 jitter_s 1.0e-10\n" for c in codes)


def test_parse_model():
    codes = mb.CODES + (24,)
    got = mb.parse_model("VCD info: x\n" + model_text(codes), 0, codes)
    assert list(got) == list(codes)
    assert got[15] == (4e6 + 1.5e6, 3e-6, 1e-10)


@pytest.mark.parametrize("text, rc", [
    (model_text(mb.CODES + (24,)), 1),                            # the simulator failed
    (model_text(mb.CODES), 0),                                    # the 8 MHz code missing
    (model_text((0, 16, 15, 31, 32, 47, 48, 63, 24)), 0),         # out of order
    (model_text(mb.CODES + (24,)).replace("wake_s 3.0e-06", "wake_s 3.0e-0x", 1), 0),
    (model_text(mb.CODES + (24,), f=lambda c: -1.0), 0),          # not positive
])
def test_parse_model_fails(text, rc):
    with pytest.raises(mb.BenchError):
        mb.parse_model(text, rc, mb.CODES + (24,))


def test_agreement_picks_the_largest_either_way():
    f_tr = {c: 5e6 for c in mb.CODES}
    fast = {c: 5e6 for c in mb.CODES}
    fast[15], fast[47] = 5e6 * 1.03, 5e6 * 0.98      # +3 % then -2 %
    err, worst = mb.agreement(fast, f_tr)
    assert worst == 15 and err[15] == pytest.approx(3.0) and err[47] == pytest.approx(-2.0)
    fast[15], fast[47] = 5e6 * 1.02, 5e6 * 0.97      # +2 % then -3 %
    err, worst = mb.agreement(fast, f_tr)
    assert worst == 47 and err[47] == pytest.approx(-3.0)
    # model above the transistors is a positive error, not its inverse
    err, _ = mb.agreement({c: 10e6 for c in mb.CODES}, f_tr)
    assert err[0] == pytest.approx(100.0)


def test_code_8mhz():
    # f = 2.9 MHz * 2 uA * (0.8 + 0.025 code) at 27 C, 1.8 V: 8.00 MHz at code 23.17
    assert fit.frequency(KNOWN, 23, 1.8, 27.0) == pytest.approx(2.9e6 * 2 * (0.8 + 0.025 * 23))
    assert mb.code_8mhz(KNOWN) == 23
    faster = dict(KNOWN, RING_K=2 * KNOWN["RING_K"])
    assert mb.code_8mhz(faster) == 0          # 8 MHz below code 0: the lowest code
    slower = dict(KNOWN, RING_K=KNOWN["RING_K"] / 2)
    assert mb.code_8mhz(slower) == 63


def test_code_8mhz_tie_goes_low():
    # 8.00 MHz exactly between codes 10 and 11
    k = 8e6 / (2e-6 / 1e-6 * (0.8 + 0.025 * 10.5))
    assert mb.code_8mhz(dict(KNOWN, RING_K=k)) == 10


def test_environment_must_be_signoffs(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS"):
        monkeypatch.setenv(key, "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert mb.environment()["temp"] == 27.0
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(mb.BenchError):
        mb.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "x")
    monkeypatch.setenv("SIGNOFF_PROCESS", "fs")
    with pytest.raises(mb.BenchError):
        mb.environment()


def test_corner_point_reads_the_limits(tmp_path):
    # each corner's own supply and temperature, unequal in both, and an at-point suffix dropped
    lim = tmp_path / "l.toml"
    lim.write_text('[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n'
                   '[[corner]]\nname = "b"\nprocess = "ff"\nvdd = 1.98\ntemp = 85\n')
    assert mb.corner_point("a", lim) == (1.62, -40.0)
    assert mb.corner_point("b_temp_27_vdd_1.8", lim) == (1.98, 85.0)
    import pytest as _p
    with _p.raises(mb.BenchError):
        mb.corner_point("nokit", lim)
    (tmp_path / "bad.toml").write_text("[[corner\n")
    with _p.raises(mb.BenchError):
        mb.corner_point("a", tmp_path / "bad.toml")


def test_header_at_moves_temp_and_supply(tmp_path):
    hdr = tmp_path / "h.spice"
    hdr.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vddd=1.8\n.include x\n")
    out = mb.header_at(hdr, tmp_path / "o", 1.62, -40)
    text = out.read_text()
    assert ".temp -40\n" in text and ".param vdd=1.62\n" in text and ".param vddd=1.62\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text
    hdr.write_text("* no temp line\n.param vdd=1.8\n.param vddd=1.8\n")
    import pytest as _p
    with _p.raises(mb.BenchError):
        mb.header_at(hdr, tmp_path / "o2", 1.62, -40)


def test_the_parts_replace_lines_of_the_block_decks():
    # each part's lines occur once in its deck, and the parts' lists cover the deck's whole list
    for deck, parts in (("model_ring.sp", mb.RING_PARTS), ("model_codes.sp", mb.CODES_PARTS)):
        for _, subs in parts:
            text = mb.compose(ROOT / "benches" / deck, "h", "c", subs)
            for new in subs.values():
                assert new in text
    ring = [mb.compose(ROOT / "benches" / "model_ring.sp", "h", "c", s) for _, s in mb.RING_PARTS]
    assert "let rg_to = 5" in ring[0] and "let rg_from = 0" in ring[0]
    assert "let rg_from = 5" in ring[1] and "let rg_to = 9" in ring[1]
    codes = [s[mb.CODES_LIST].split()[3:] for _, s in mb.CODES_PARTS]
    assert codes[0] + codes[1] == [str(c) for c in mb.CODES]


def _part(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "t.txt").write_text(text)


def test_join_tables_keeps_the_parts_order(tmp_path):
    _part(tmp_path, "a", "code f_hz\n0 1e6\n15 2e6\n")
    _part(tmp_path, "b", "code f_hz\n32 3e6\n")
    mb.join_tables(tmp_path, "t.txt", ["a", "b"])
    assert (tmp_path / "t.txt").read_text() == "code f_hz\n0 1e6\n15 2e6\n32 3e6\n"
    mb.join_tables(tmp_path, "t.txt", ["b", "a"])
    assert (tmp_path / "t.txt").read_text() == "code f_hz\n32 3e6\n0 1e6\n15 2e6\n"


@pytest.mark.parametrize("b_text", [None, "", "code f\n32 3e6\n"])
def test_join_tables_fails_on_a_missing_or_garbled_part(tmp_path, b_text):
    _part(tmp_path, "a", "code f_hz\n0 1e6\n")
    if b_text is not None:
        _part(tmp_path, "b", b_text)
    with pytest.raises(mb.BenchError):
        mb.join_tables(tmp_path, "t.txt", ["a", "b"])
