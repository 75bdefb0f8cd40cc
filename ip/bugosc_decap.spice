* bugosc_decap: MOS decoupling capacitors on the starve bias lines vbp and vbn.
* Ports: vdda vssa vbp vbn.  About 1 pF each; they shunt fast coupling from the ring
* (the flicker term of the jitter is set by the diodes' gate area, not by these; design review R5).
* Hand-written.
.subckt bugosc_decap vdda vssa vbp vbn
* vbp sits about 0.9 V below vdda: a PMOS gate to vdda is in inversion there, 8.3 fF/um2.
* 10 x 10 um = 100 um2: about 0.8 pF. Referred to vdda so the starve PMOS VSG holds as vdda moves.
XMCP vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vbn sits at 0.45-0.65 V: an NMOS gate to vssa is near threshold, about half of Cox there.
* 2 x (10 x 10) um = 200 um2: about 0.8-1 pF. Referred to vssa, like the starve NMOS source.
XMCN1 vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN2 vssa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bugosc_decap
