# Jitter estimate against a transient with seeded noise

Made by `make jitter-xcheck` (commit 3f639d1, with uncommitted changes): benches/jitter_xcheck.py ran, side by side,
`ngspice -b benches/jitter_tran.sp` in build/jitter_xcheck/tran and
`signoff sim signoff/bugosc.toml jitter --corner tt --out build/jitter_xcheck/bench`.
Corner tt (27 C, 1.8 V, typical resistors and capacitors), schematic netlists; both runs
found the 8 MHz code 21 themselves.

The transient runs the ring closed with a seeded noise current (a gaussian value every 2 ns from a
fixed seed, linear between values, read by an XSPICE filesource) in parallel with the channel of each starve device of the five stages and of the
restorer's starved stage, each sized from the .noise density of its side at f_osc (bias lines
held, as in the jitter bench) and scaled by k = 10; the rms period jitter over the edges after
1 us is divided by k, after the simulator's own period scatter (a first run of the same
sequences at zero gain) is taken out in root-sum-square. The sources are stationary at the device's density in
saturation.

| figure | transient | estimate (jitter bench, tt) |
|---|---|---|
| period jitter of clk_ring (rising edges), stage and restorer noise | 70.4 ps +/- 2.2 (506 periods) | 67.5 ps (stage 66.7, restorer 10.2, root-sum-square) |
| period jitter of ring_out (falling edges): the ring alone | 70.4 ps +/- 2.2 (506 periods) | 66.7 ps (stage) |
| frequency | 8.0186 MHz (zero gain: 8.0209) | 8.0070 MHz |
| simulator's own scatter, over k (taken out above) | clk_ring 0.7 ps, ring_out 0.8 ps | |

Transient over estimate: 1.043 (clk_ring), 1.055 (ring_out); the transient's statistical uncertainty is 3.1 % (one sigma).

The estimate's other terms, which the transient does not hold (the bias lines' noise needs a 1 ms
listen window, and 1/f noise can't be seeded in a transient):

| term (jitter bench, tt, schematic) | ps |
|---|---|
| stage_term_ps | 66.7 |
| bias_white_ps | 47.3 |
| bias_flicker_ps | 26.7 |
| starve_flicker_ps | 6.8 |
| restorer_ps | 10.2 |
| period_jitter_ps | 86.9 |

Shares of the period (from the bench's nudges): rising 1.012, falling 0.006.
Densities of the transient's sources (A^2/Hz at 8.021 MHz): ring PMOS side 4.83e-25,
NMOS side 1.13e-24, restorer PMOS side 4.83e-25, NMOS side 1.13e-24.

CPU: transient 19.8 min, jitter bench 2.3 min (wall 19.8 min, the two side by side).
