"""The power-on bench's preset library (rtl/bugosc_qual_cosim_ones.sv, built by `make`): every
flop at 1 at time 0, and cleared at once by bias_ok held low from time 0 (as the kit's flops are
by its level). Runs the library in d_cosim from bench sources through ngspice's bridges."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIB = ROOT / "build" / "cosim" / "bugosc_qual_cosim_ones.so"

# Four outputs are read ({gate_en, clk_ok, pd, cnt_en}, the MSBs); an output the library has
# beyond them (filt) is left out by d_cosim with a warning.
DECK = """preset library check
Vclk clk 0 0
Vcnt cnt 0 0
Vbok bok 0 {bok}
Venb enb 0 {enb}
Aadc [clk cnt bok enb] [dclk dcnt dbok denb] adc1
Aq [dclk dcnt dbok denb] [dg dok dpd dce] qm
Adac [dg dok dpd dce] [g ok pd ce] dac1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=100p t_fall=100p)
.model qm d_cosim(simulation="{lib}" delay=300p)
.control
tran 0.1n 10n
let last = length(time) - 1
print v(g)[last] v(ok)[last] v(pd)[last] v(ce)[last]
.endc
.end
"""


def outputs(tmp_path, bok, enb):
    if not LIB.is_file():
        pytest.fail(f"{LIB} is missing: `make` builds it")
    deck = tmp_path / "preset.sp"
    deck.write_text(DECK.format(bok=bok, enb=enb, lib=LIB))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    vals = dict(re.findall(r"^v\((\w+)\)\[last\] = (\S+)$", run.stdout, re.M))
    assert set(vals) == {"g", "ok", "pd", "ce"}, run.stdout
    return {k: float(v) > 0.9 for k, v in vals.items()}


def test_preset_holds_with_bias_ok_high(tmp_path):
    # every flop at 1: the gate open with clk_ok up, the counter's clock on, pd = en_b & pd_q
    assert outputs(tmp_path, bok=1.8, enb=1.8) == {"g": True, "ok": True, "pd": True, "ce": True}
    assert outputs(tmp_path, bok=1.8, enb=0) == {"g": True, "ok": True, "pd": False, "ce": True}


def test_bias_ok_low_from_time_zero_clears_every_output(tmp_path):
    # cleared: gate shut, clk_ok low, counter clock off; pd = en_b & NOT bias_ok
    assert outputs(tmp_path, bok=0, enb=0) == {"g": False, "ok": False, "pd": False, "ce": False}
    assert outputs(tmp_path, bok=0, enb=1.8) == {"g": False, "ok": False, "pd": True, "ce": False}
