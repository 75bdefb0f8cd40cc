# bugosc: an 8.00 MHz trimmed current-starved ring oscillator hard macro on SKY130

bugosc clocks the wake-up correlator of a sub-GHz sensor radio. It is a constant-gm reference, a
6-bit binary-weighted current mirror with a 32-unit base leg (the trim), five current-starved
stages, a level restorer, an output buffer into a sky130_fd_sc_hd__clkbuf_4, power-down clamps,
and a SystemVerilog wake-up qualifier that counts 16 ring cycles after enable and then ungates the
output without a glitch. Its main figure is period jitter per microwatt. Supply 1.62-1.98 V,
-40 to 85 C; accuracy is stated after trim.

```
 en ─[kit inv_1]─ en_b ──────────────────────────────────────────────┐
 ┌────────────┐ iref  ┌───────────────────────────────┐ ring_out ┌───┴──────────┐ clk_ring ┌──────────┐
 │ bugosc_ref │──────▶│ bugosc_core                    │─────────▶│bugosc_restore│─────────▶│ dlclkp_1 │─GCLK─▶ bugosc_outbuf ─▶ clk_out
 │ constant-gm│ ~2 uA │ 40-unit input diode, precharge │          └──────────────┘    │     └────▲─────┘        (into clkbuf_4)
 │ + start-up │       │ 32-unit base leg + 1..32 units │ bias_ok                      │  gate_en │
 └────────────┘       │ vbp / vbn legs, 5 starved      │─────────▶ bugosc_qual (SystemVerilog, d_cosim in the
                      │ stages, parks                   │           macro transient) ──▶ clk_ok, pd, gate_en
                      └───────────┬───────────┬────────┘
                               vbp│        vbn│   bugosc_decap (MOS capacitors)
```

## Results

The table is signoff's own (build/signoff/bugosc/spec/table.md), copied from `make test` run by
`.ci/run` in a fresh clone of commit 89fd633 (`signoff run signoff/bugosc.toml`, every corner,
mismatch samples as the rows ask; 24 minutes on 8 cores; verdict SIGNOFF OPEN), and the same
table again from fresh clones of 8ee791b and cdb28a1 (the last, 25 min 43 s). Every figure is
from the schematic netlists: nothing is drawn yet. The whole macro runs as transistors with the
qualifier in d_cosim. Period jitter is an estimate from .noise of one stage and of the bias lines,
not a transient measurement. Rows not measured are on signoff/pending: the logic's bench, reset
test and flow, and the model, are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Frequency at code 0, 27 C, 1.8 V | at most 6.5 | 5.0659 | MHz | ff_hot temp=27 vdd=1.8 | 4.0078 | 5.0659 | met on the schematic |
| Frequency at code 63, 27 C, 1.8 V | at least 10 | 11.541 | MHz | ss_cold temp=27 vdd=1.8 | 11.541 | 15.621 | met on the schematic |
| Largest adjacent step of the mirror's DC current over all 63 steps, with mismatch | at most 3.5 | 3.2385 | % | ss_cold sample 26 | 3.0248 | 3.2385 | met on the schematic |
| Smallest adjacent step of the mirror's DC current over all 63 steps, with mismatch | at least 0 | 0.95902 | % | ss_cold sample 27 | 0.95902 | 1.0582 | met on the schematic |
| Largest frequency step at the major carries 15-16, 31-32, 47-48, with mismatch | at most 3.5 | 2.9266 | % | ff_hot sample 2 | 1.7011 | 2.9266 | met on the schematic |
| Smallest frequency step at the major carries 15-16, 31-32, 47-48, with mismatch | at least 0 | 0.97045 | % | ss_cold sample 6 | 0.97045 | 1.6512 | met on the schematic |
| Largest deviation from 8.00 MHz over supply and temperature, 8 MHz code held | at most 40 | 34.838 | % | ff_hot | 29.335 | 34.838 | met on the schematic |
| Period jitter (rms), estimated from .noise, 8 MHz code | at most 250 | 232.46 | ps | ss_cold | 192.19 | 232.46 | met on the schematic |
| Period jitter (rms), estimated from .noise, stretch | at most 120 | 232.46 | ps | ss_cold | 192.19 | 232.46 | missed on the schematic (stretch) |
| Gated output frequency after trim at typical: 8.00 MHz within half of the 3.5 % step | at least 7.86, at most 8.14 | 7.9769 | MHz | tt | 7.9769 | 7.9769 | met on the schematic |
| Gated output frequency at every corner, 8 MHz code: within the 40 % drift band | at least 4.8, at most 11.2 | 6.8818 | MHz | ff_hot | 6.8818 | 7.9769 | met on the schematic |
| Enable to the first gated edge after the qualifier's count, 8 MHz code | at most 5 | 2.663 | us | ss_cold | 2.167 | 2.663 | met on the schematic |
| Largest deviation of any gated period from the final period | at most 2 | 0.237 | % | ss_cold | 0.067 | 0.237 | met on the schematic |
| Gated output pulses before clk_ok or shorter than a third of the final period, over wake-ups and power-down entries | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Mean current into vdda and vddd, 8 MHz code, steady state; logic run in d_cosim added from its Liberty energy | at most 20 | 16.774 | uA | tt | 16.774 | 16.774 | met on the schematic |
| Duty cycle of the gated output, stretch | at least 47, at most 53 | 56.25 | % | ss_cold | 51.94 | 56.25 | missed on the schematic (stretch) |
| Enable to the mirror output current (8 MHz code) staying within 2 % of settled | at most 5 | 1.9127 | us | ss_cold | 1.2085 | 1.9127 | met on the schematic |
| End of a 10 us supply ramp with enable high to the mirror output current staying within 2 % of settled | at most 5 | 4.8342 | us | ss_cold | 0.20871 | 4.8342 | met on the schematic |
| Mean current into vdda 2-3 us after enable falls, having run at code 63, from a transient | at most 100 | 5.0282 | nA | ff_hot | 1.5283 | 5.0282 | met on the schematic |
| Model against transistors on frequency, codes 0, 15, 16, 31, 32, 47, 48, 63 | at most 2 |  | % |  |  |  | not measured |
| Failed checks of the self-checking bench around the model (Verilator) | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| Violations left by the stock OpenROAD flow's detailed route | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |

Other figures of the same run (schematic): 8 MHz code 24 at tt, 32 at ss_cold, 16 at ff_hot;
period jitter at tt 192 ps (stage 89 ps, bias lines 170 ps); active current at tt 15.5 uA from
the transistors plus 1.3 uA estimated for the qualifier's flops from their Liberty energy;
power-down current on vddd 0.06-1.1 nA.

## Commands

    make        # the Verilated qualifier for ngspice's d_cosim (and its all-ones twin for the
                # power-on bench), the generated core netlist, and the drawn core's GDS
    make test   # the measurement code's tests, then `signoff run` on each configuration in
                # signoff/, then prints signoff/pending
    make crossings        # each block's shortest bench at the crossings of the ranges: doc/crossings.md
    make enfall           # en's fall swept across a clk_ring edge on the whole macro: doc/enfall.md
    make sweep-jitter-box # the jitter estimate over supply and temperature at each process: doc/jitter_box.md
    make jitter-xcheck    # the jitter estimate against a transient with seeded noise: doc/jitter_crosscheck.md
    make doc/layout.png   # the picture of the drawn core, from its GDS

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It judges what the project builds; the project writes none of its checks. Its last line decides:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which `make test` prints. While designing, one bench at one corner:
`signoff sim signoff/bugosc.toml BENCH --corner tt`. The layout script needs klayout.db, which the
machine's `$PYTHON_EXE` has; DRC, LVS and extraction use the machine's KLayout, Magic and netgen
through signoff.

## Pins

| pin | kind | notes |
|---|---|---|
| vdda, vssa | analog supply, ground | 1.62-1.98 V: reference, core, decaps, restorer, output buffer |
| vddd | logic supply | enable inverter, qualifier, clock gates, buffers; equal to vdda |
| en | input | 1 = run, 0 = power-down; through a sky130_fd_sc_hd__inv_1 |
| trim0..trim5 | static inputs | code 0-63, NMOS switch gates only |
| clk_out | output | gated clock into one sky130_fd_sc_hd__clkbuf_4 plus 10 fF of wire |
| clk_ok | output | high once 16 cycles are counted and the output is ungated |

## Layout of the repository

ip/ (one block a file; ip/bugosc.spice is the top), rtl/ (the qualifier and its d_cosim builds),
benches/ (ngspice decks and the measurement scripts they use), tools/ (the core netlist's
generator), layout/ (core.py draws bugosc_core from its netlist with klayout.db; plot.py draws
doc/layout.png), signoff/ (bugosc.toml: every row of the macro, with the core extracted from its
drawing; core.toml: the drawn core's DRC, LVS, extraction and its own row; the copy of the locked
limits; sweeps/ for the make targets above; pending), tests/ (measurement-code tests, cases,
faults), doc/ (design review, failures, crossings, jitter box and cross-check, layout picture).

![bugosc_core as drawn](doc/layout.png)
