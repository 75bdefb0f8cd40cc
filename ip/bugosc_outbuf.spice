* bugosc_outbuf: two tapered inverters from the output clock gate (GCLK) to clk_out.
* Ports: vdda vssa in out.  Non-inverting.  Load: one sky130_fd_sc_hd__clkbuf_4 (A: 2.1 fF) and
* 10 fF of wire, about 12 fF.  Switched charge (6 fF + 16 fF) x 1.8 V x 8 MHz: about 0.32 uA,
* budget 0.5 uA.
* Hand-written.
.subckt bugosc_outbuf vdda vssa in out
* PMOS at L = 0.35: an off pfet_01v8 at L = 0.15 leaks 57 nA/um at ff, 85 C (2 pA at 0.25),
* and the second stage's PMOS is off in power-down; W grows with L to keep the drive.
* First stage: small, loads the kit clock gate's GCLK with about 3 fF.
XMN1 mid in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Second stage: x2 taper; drives 12 fF with about 0.2 ns edges at tt (2.5 kohm x 14 fF x 2.2 / 2).
XMN2 out mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_mid mid vssa 1f   $ wire load estimate
Cw_out out vssa 2f   $ wire load estimate (inside the macro; the 10 fF to the load is the bench's)
.ends bugosc_outbuf
