* bugosc_outbuf: a NAND and an inverter, tapered, from the output clock gate (GCLK) to clk_out,
* with clk_out held low while bias_ok is 0.
* Ports: vdda vssa in bok out.  in: GCLK.  bok: bias_ok (vdda levels).  out = in AND bok.
* Load: one sky130_fd_sc_hd__clkbuf_4 (A: 2.1 fF) and 10 fF of wire, about 12 fF.  Switched charge
* (6 fF + 16 fF) x 1.8 V x 8 MHz: about 0.32 uA, budget 0.5 uA.
* Why bok (design review C2): in a supply ramp with en high and the kit clock gate's latch at 1,
* GCLK followed vddd while the supply was under the transistors' thresholds, and when it fell at
* vdda of about 0.6 V the first stage's PMOS, weak there, left mid low for 0.3 us, so clk_out
* rose to 0.2 V at vdda 0.69 V (a runt in the power-on bench at tt: hand run of that ramp). bias_ok
* is already a clean 0 there (the sense's power-on state), so the NAND holds mid high and clk_out
* low until the bias is up; in power-down bias_ok is 0 too, so clk_out is parked low twice over.
* Hand-written.
.subckt bugosc_outbuf vdda vssa in bok out
* PMOS at L = 0.35: an off pfet_01v8 at L = 0.15 leaks 57 nA/um at ff, 85 C (2 pA at 0.25),
* and the second stage's PMOS is off in power-down; W grows with L to keep the drive.
* First stage, NAND2: loads the kit clock gate's GCLK with about 4 fF; the two NMOS in series at
* twice the width of the former inverter's keep its falling edge.  The bok PMOS only holds mid
* high while bias_ok is 0: minimum width.
XMN1 mid in n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1B n1 bok vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 mid in vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1B mid bok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Second stage: x2 taper; drives 12 fF with about 0.2 ns edges at tt (2.5 kohm x 14 fF x 2.2 / 2).
XMN2 out mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_mid mid vssa 1f   $ wire load estimate
Cw_out out vssa 2f   $ wire load estimate (inside the macro; the 10 fF to the load is the bench's)
.ends bugosc_outbuf
