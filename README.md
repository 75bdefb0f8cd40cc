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
 │ constant-gm│ ~1 uA │ 20-unit input diode, precharge │          └──────────────┘    │     └────▲─────┘        (into clkbuf_4)
 │ + start-up │       │ 32-unit base leg + 1..32 units │ bias_ok                      │  gate_en │
 └────────────┘       │ vbp / vbn legs, 5 starved      │─────────▶ bugosc_qual (SystemVerilog, d_cosim in the
                      │ stages, parks                   │           macro transient) ──▶ clk_ok, pd, gate_en
                      └───────────┬───────────┬────────┘
                               vbp│        vbn│   bugosc_decap (MOS capacitors)
```

## Results

The table is signoff's own (build/signoff/bugosc/spec/table.md) from the run named under it;
every figure there is from the schematic netlists (nothing is drawn yet), the transistors with the
qualifier in d_cosim where the whole macro runs. Period jitter is an estimate from .noise.

RESULTS_TABLE

## Commands

    make        # builds the Verilated qualifier for ngspice's d_cosim and the generated core netlist
    make test   # the measurement code's tests, then `signoff run` on each configuration in
                # signoff/, then prints signoff/pending

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`).
It judges what the project builds; the project writes none of its checks. Its last line decides:
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which `make test` prints. While designing, one bench at one corner:
`signoff sim signoff/bugosc.toml BENCH --corner tt`.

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

ip/ (one block a file; ip/bugosc.spice is the top), rtl/ (the qualifier), benches/ (ngspice decks
and the measurement scripts they use), tools/ (the core netlist's generator), signoff/
(configuration, the copy of the locked limits, pending), tests/ (measurement-code tests, cases,
faults), doc/ (design review, failures).
