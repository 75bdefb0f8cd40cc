* bugosc_decap: MOS decoupling capacitors on the starve bias lines vbpf and vbn.
* Ports: vdda vssa vbpf vbn.  About 0.6 pF on vbpf, 0.8-1 pF on vbn.  vbpf is the filtered
* starve PMOS gate line (bugosc_core's vbp filter): this capacitor is part of the filter's
* capacitance there (about 6 pF in all with the core's own), and shunts the ring's coupling
* into the starve gates.
* The flicker term of the jitter is set by the diodes' gate area, not by these (design review R5).
* Hand-written.
.subckt bugosc_decap vdda vssa vbpf vbn
* vbpf sits one diode VSG (0.8-1.3 V) below vdda: a PMOS gate to vdda is in inversion there,
* 5.4-6.5 fF/um2 (hand .ac at the corners).  10 x 10 um = 100 um2: about 0.6 pF. Referred to vdda
* so the starve PMOS VSG holds as vdda moves.
XMCP vdda vbpf vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vbn sits at 0.45-0.65 V: an NMOS gate to vssa is near threshold, about half of Cox there.
* 2 x (10 x 10) um = 200 um2: about 0.8-1 pF. Referred to vssa, like the starve NMOS source.
XMCN1 vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN2 vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bugosc_decap
