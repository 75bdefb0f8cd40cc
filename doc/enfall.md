# bugosc: en falling across a clk_ring edge

Made by `make enfall` (commit 2ba200a, with uncommitted changes): `signoff sim signoff/sweeps/enfall.toml
enfall --corner tt --samples 0 --at en_off=-3,-2.5,-2,-1.5,-1,-0.5,0,0.5,1,1.5,2,2.5,3`.
Each offset is one run of benches/enfall.sp at tt (nominal, no mismatch): the macro wakes,
runs, en falls en_off ns after a rising edge of the ungated ring clock (negative: before
it), and the macro wakes again; glitches counts clk_out pulses before clk_ok, runts and
pulses or gaps shorter than a third of the settled period over the whole record
(benches/enfall_post.py). The offset as run is measured at half the supply.
Netlists as run: bugosc_core bugosc_decap.schematic bugosc_outbuf.schematic bugosc_ref.schematic bugosc_restore.schematic bugosc_sense.schematic sky130_fd_sc_hd__buf_1.schematic sky130_fd_sc_hd__clkbuf_4.schematic sky130_fd_sc_hd__dlclkp_1.schematic sky130_fd_sc_hd__inv_1.schematic 
signoff sim exited with status 0.

| en_off asked (ns) | en_off as run (ns) | glitches | f_out (MHz) |
|---|---|---|---|
| -3.0000 | -3.0004 | 0 | 7.9613 |
| -2.5000 | -2.5047 | 0 | 7.9613 |
| -2.0000 | -2.0029 | 0 | 7.9613 |
| -1.5000 | -1.4936 | 0 | 7.9613 |
| -1.0000 | -0.9986 | 0 | 7.9613 |
| -0.5000 | -0.5002 | 0 | 7.9613 |
| 0.0000 | -0.0001 | 0 | 7.9613 |
| 0.5000 | 0.4997 | 0 | 7.9613 |
| 1.0000 | 0.9997 | 0 | 7.9613 |
| 1.5000 | 1.4997 | 0 | 7.9613 |
| 2.0000 | 1.9997 | 0 | 7.9613 |
| 2.5000 | 2.4997 | 0 | 7.9613 |
| 3.0000 | 2.9997 | 0 | 7.9613 |
