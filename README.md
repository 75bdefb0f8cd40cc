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

The table is signoff's own (build/signoff/bugosc/spec/table.md), from `make test` run by `.ci/run`
in a fresh clone of commit f075769 with an empty HOME (`signoff run signoff/bugosc.toml -j 12`,
every corner, mismatch samples as the rows ask): all 33 rows passed; the verdict for bugosc was
SIGNOFF OPEN, open only on the listed planted fault trim_bit_weights (three of four faults caught),
and SIGNOFF PASS for core. Every deck, script and source in that run is the one committed; after it
only documents changed, and benches/trim_windows.ctl lost one unused vector (tw_centre, left from
the old search) with a test added for a falling frequency line (pytest run; no signoff run since).
Every transistor figure comes from the whole macro with bugosc_core extracted from its drawn layout
(layout/core.py, capacitance only) and the other blocks (reference, sense, decaps, restorer, output
buffer, kit cells) as schematics; signoff's Status says "on the schematic" because those blocks are
not drawn, and the Netlist column says what ran. The qualifier runs in d_cosim. Period jitter is an
estimate from .noise of one stage and of the bias lines, weighted by measured shares and
sensitivities, not a transient measurement. The rows after the locked ones (wake-up after
power-downs of 10-60 ns, mismatch at one corner, power-on, reference start-up at every corner) are
the project's own. The [datasheet](doc/datasheet.md) is filled from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Frequency at code 0, 27 C, 1.8 V | at most 6.5 | 5.1204 | MHz | ff_hot temp=27 vdd=1.8 | 4.0536 | 5.1204 | met on the schematic | core extracted, other blocks schematic |
| Frequency at code 63, 27 C, 1.8 V | at least 10 | 11.634 | MHz | ss_cold temp=27 vdd=1.8 | 11.634 | 15.841 | met on the schematic | core extracted, other blocks schematic |
| Largest adjacent step of the mirror's DC current over all 63 steps, with mismatch | at most 3.5 | 3.2229 | % | ss_cold sample 2 | 3.0466 | 3.2229 | met on the schematic | core extracted, other blocks schematic |
| Smallest adjacent step of the mirror's DC current over all 63 steps, with mismatch | at least 0 | 0.92563 | % | ss_cold sample 23 | 0.92563 | 1.0594 | met on the schematic | core extracted, other blocks schematic |
| Largest frequency step at the major carries 15-16, 31-32, 47-48, with mismatch | at most 3.5 | 2.7683 | % | ff_hot sample 3 | 1.8381 | 2.7683 | met on the schematic | core extracted, other blocks schematic |
| Smallest frequency step at the major carries 15-16, 31-32, 47-48, with mismatch | at least 0 | 1.0108 | % | ss_cold sample 1 | 1.0108 | 1.5574 | met on the schematic | core extracted, other blocks schematic |
| Largest deviation from 8.00 MHz over supply and temperature, 8 MHz code held | at most 40 | 33.978 | % | ff_hot | 28.452 | 33.978 | met on the schematic | core extracted, other blocks schematic |
| Period jitter (rms), estimated from .noise, 8 MHz code | at most 250 | 132.01 | ps | ss_cold_hi | 86.956 | 132.01 | met on the schematic | core extracted, other blocks schematic |
| Period jitter (rms), estimated from .noise, stretch | at most 120 | 132.01 | ps | ss_cold_hi | 86.956 | 132.01 | missed on the schematic (stretch) | core extracted, other blocks schematic |
| Gated output frequency after trim at typical: 8.00 MHz within half of the 3.5 % step | at least 7.86, at most 8.14 | 7.9658 | MHz | tt | 7.9658 | 7.9658 | met on the schematic | core extracted, other blocks schematic |
| Gated output frequency at every corner, 8 MHz code: within the 40 % drift band | at least 4.8, at most 11.2 | 5.6309 | MHz | ss_cold_hi | 5.6309 | 7.9658 | met on the schematic | core extracted, other blocks schematic |
| Enable to the first gated edge after the qualifier's count, 8 MHz code | at most 5 | 4.413 | us | ss_cold_hi | 3.242 | 4.413 | met on the schematic | core extracted, other blocks schematic |
| Largest deviation of any gated period from the final period | at most 2 | 1.028 | % | ff_hot | 0.289 | 1.028 | met on the schematic | core extracted, other blocks schematic |
| Gated output pulses before clk_ok or shorter than a third of the final period, over wake-ups and power-down entries | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core extracted, other blocks schematic |
| Mean current into vdda and vddd, 8 MHz code, steady state; logic run in d_cosim added from its Liberty energy | at most 20 | 17.288 | uA | tt | 17.288 | 17.288 | met on the schematic | core extracted, other blocks schematic |
| Duty cycle of the gated output, stretch | at least 47, at most 53 | 55.68 | % | ss_cold | 51.54 | 55.68 | missed on the schematic (stretch) | core extracted, other blocks schematic |
| Enable to the mirror output current (8 MHz code) staying within 2 % of settled, with mismatch | at most 5 | 1.9962 | us | tt sample 1 | 1.8345 | 1.9962 | met on the schematic | core extracted, other blocks schematic |
| End of a 10 us supply ramp with enable high to the mirror output current staying within 2 % of settled, with mismatch | at most 5 | 1.0789 | us | tt sample 4 | 0.58311 | 1.0789 | met on the schematic | core extracted, other blocks schematic |
| Mean current into vdda 2-3 us after enable falls, having run at code 63, from a transient | at most 100 | 22.66 | nA | ff_hot | 10.199 | 22.66 | met on the schematic | core extracted, other blocks schematic |
| Model against transistors on frequency, codes 0, 15, 16, 31, 32, 47, 48, 63 | at most 2 | 0.1523 | % | tt temp=27 vdd=1.8 | 0.1483 | 0.1523 | met on the schematic | model (Icarus) against core extracted, other blocks schematic |
| Failed checks of the self-checking bench around the model (Verilator) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | RTL around the model (Verilator) |
| Outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met | RTL with the kit cell models (Icarus) |
| Violations left by the stock OpenROAD flow's detailed route | at most 0 | 0 |  | tt | 0 | 0 | met | bugosc_logic as routed by the stock OpenROAD flow |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 34.847 | ns | tt | 34.847 | 34.847 | met | bugosc_logic as routed by the stock OpenROAD flow |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.13213 | ns | tt | 0.13213 | 0.13213 | met | bugosc_logic as routed by the stock OpenROAD flow |
| en's return to the first gated edge after the count, after pd was high 10, 25, 40 or 60 ns, 8 MHz code | at most 5 | 4.34 | us | ss_cold_hi | 3.25 | 4.34 | met on the schematic | core extracted, other blocks schematic |
| Largest deviation of any gated period from the final period, same wakes | at most 2 | 1.592 | % | ss_cold | 0.302 | 1.592 | met on the schematic | core extracted, other blocks schematic |
| clk_out pulses before clk_ok, runts and short pulses, same wakes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core extracted, other blocks schematic |
| Enable to the first gated edge after the count, 8 MHz code, with mismatch | at most 5 | 4.607 | us | ss_cold_hi sample 1 | 4.373 | 4.607 | met on the schematic | core extracted, other blocks schematic |
| Largest deviation of any gated period from the final period, with mismatch | at most 2 | 0.892 | % | ss_cold_hi sample 1 | 0.758 | 0.892 | met on the schematic | core extracted, other blocks schematic |
| clk_out pulses before clk_ok, runts and short pulses, supply ramp with en high from every flop and latch at 1 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | core extracted, other blocks schematic |
| Largest deviation of any gated period from the settled period, same power-on | at most 2 | 0.888 | % | ff_hot | 0.389 | 0.888 | met on the schematic | core extracted, other blocks schematic |
| Largest deviation from 8.00 MHz over supply and temperature, 8 MHz code held, with mismatch | at most 40 | 36.555 | % | ff_hot sample 1 | 33.765 | 36.555 | met on the schematic | core extracted, other blocks schematic |
| Enable to the mirror output current (8 MHz code) staying within 2 % of settled, every corner | at most 5 | 2.5396 | us | ss_cold | 1.5132 | 2.5396 | met on the schematic | core extracted, other blocks schematic |
| End of a 10 us supply ramp with enable high to the mirror output current within 2 % of settled, every corner | at most 5 | 1.9769 | us | ss_cold | 0.42961 | 1.9769 | met on the schematic | core extracted, other blocks schematic |

Not met: only the stretch rows (jitter 132 ps against 120, duty 55.7 % against 47-53). The
planted fault trim_bit_weights stays a listed miss: layout/core.py refuses to draw its netlist.

CI time. That run took 100 minutes in all (`time make test`: 6001 s), within CI's limit of 7200
s but far over the 30 minutes that CI aims at. The build and the tests took about 2.5 minutes;
signoff's row check of signoff/bugosc.toml 4877 s, twelve runs at a time on eight cores
(whole-macro runs of 16-34 minutes each: macro seven runs, rewake four, poweron four, pd four;
carries 30 runs of 5-8 minutes); its planted faults 963 s after it (trim_bit_order runs the model
bench at three corners, qual_count_14 the fit and qual_bench); signoff/core.toml about 20 s.
Nothing else ran on the machine meanwhile. What was done to shorten it, and what was tried and
dropped, is in doc/failures.md.

Other figures of the same CI run (commit f075769): the model bench's agreement is 0.148-0.152 %
at tt, ss_cold and ff_hot; at each corner's own supply and temperature the model's wake-up reads
3.46 / 3.74 / 3.50 us against the transistors' 3.32 / 4.14 / 3.30 us, its jitter 87.1 / 87.9 /
105.0 ps against the estimate's 87.0 / 106.5 / 109.1 ps (tt, ss_cold, ff_hot). The logic's
current (design review R8): the macro bench adds a Liberty estimate of 1.25 uA for the
qualifier's clocked flops at tt; the routed qualifier's report_power at 8 MHz (qual_flow, tt
Liberty, 1.8 V) reads 2.46 uA in the steady state (inputs held, counter clock gate shut; its
clock tree, port buffers and both kit clock gates included, which the macro counts as
transistors) and 5.80 uA at OpenSTA's default activities. The drawn core: 165.6 x 177.8 um =
29,451 um2, zero DRC errors in KLayout and Magic, LVS match, capacitance extracted (`signoff
run signoff/core.toml` in the same CI: SIGNOFF PASS, its mirror-ratio row and its layout fault
caught by LVS). The crossings of the ranges are in doc/crossings.md (`make crossings`,
commit b945708, before the reference's start-up node was changed, and not run since: period
error 0.31-1.03 %, reference ramp at most 1.33 us), the jitter over the supply and temperature
box in doc/jitter_box.md (an earlier circuit's run).

## Commands

    make        # the Verilated qualifier for ngspice's d_cosim (and its all-ones twin for the
                # power-on bench), the generated core netlist, the drawn core's GDS, and the
                # qualifier hardened by the stock OpenROAD flow (build/flow)
    make test   # the measurement code's tests, then `signoff run` on each configuration in
                # signoff/, then prints signoff/pending
    make crossings        # each block's shortest bench at the crossings of the ranges: doc/crossings.md
    make enfall           # en's fall swept across a clk_ring edge on the whole macro: doc/enfall.md
    make sweep-jitter-box # the jitter estimate over supply and temperature at each process: doc/jitter_box.md
    make jitter-xcheck    # the jitter estimate against a transient with seeded noise: doc/jitter_crosscheck.md
    make doc/layout.png   # the picture of the drawn core, from its GDS
    make flow             # bugosc_logic through the stock OpenROAD flow (flow/run.sh), its figures
    make qual-bench       # the qualifier's self-checking bench around the model (Verilator)
    make qual-reset       # the qualifier's reset test with the kit's cell models (Icarus)
    make datasheet        # doc/datasheet.md and its plots from the last `make test` run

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
| en | input | 1 = run, 0 = power-down; through a sky130_fd_sc_hd__inv_1. Hold en low until vdda and vddd are within 1.62-1.98 V: with en high through a supply ramp slower than the poweron bench's 10 us, clk_ok can rise before the supply is in range, and the first gated periods then fail the 2 % limit |
| trim0..trim5 | static inputs | code 0-63, NMOS switch gates only |
| clk_out | output | gated clock into one sky130_fd_sc_hd__clkbuf_4 plus 10 fF of wire |
| clk_ok | output | high once 16 cycles are counted and the output is ungated |

## Layout of the repository

ip/ (one block a file; ip/bugosc.spice is the top), rtl/ (the qualifier, its d_cosim builds, its
Verilator bench rtl/bench_qual.sv and Icarus reset test rtl/reset_qual.sv), model/ (the
real-number model bugosc_model.sv, its fit fit.py and its bench model_bench.py), flow/ (the stock
OpenROAD flow of bugosc_logic: config.mk, constraint.sdc, run.sh), benches/ (ngspice decks and the
measurement scripts they use), tools/ (the core netlist's generator), layout/ (core.py draws
bugosc_core from its netlist with klayout.db; plot.py draws doc/layout.png), signoff/
(bugosc.toml: every row of the macro, with the core extracted from its drawing; core.toml: the
drawn core's DRC, LVS, extraction and its own row; the copy of the locked limits; sweeps/ for the
make targets above; pending), tests/ (measurement-code tests, cases, faults), doc/ (the
[datasheet](doc/datasheet.md), design review, failures, crossings, jitter box and cross-check,
en-fall sweep, plots).

![bugosc_core as drawn](doc/layout.png)
