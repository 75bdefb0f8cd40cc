* bugosc_restore: level restorer from the slow ring node to the sharp clock clk_ring.
* Ports: vdda vssa pd bias_ok vbp vbn in out.  in: the ring's last node (edges of about 25 ns);
* out: clk_ring, into two kit clock gates' CLK pins and the qualifier's flops (about 20 fF).
* A starved inverter (the ring's own stage, from vbp/vbn: its current is I_s, so the slow input
* draws no more than I_s while it crosses) makes a 1-2 ns edge on a small inner node; a minimum
* inverter takes that edge (its crowbar is short), and a x2 inverter drives clk_ring.
* Three inversions: clk_ring is the ring node inverted, which a clock does not mind.
* Power-down: the starve devices are off (vbp at vdda, vbn at vssa); the inner node and the input
* are clamped to vssa, so mid is high and clk_ring parks low.  Budget 2.0 uA at tt.
* clk_ring is also held low while bias_ok = 0 (power-on with en high, wake-up before the mirror
* conducts): the kit clock gates' latches, which have no reset, then take GATE = 0 (the qualifier
* is held clear by the same bias_ok) before the first rising edge of CLK.
* Hand-written. Wire loads (Cw_*) are estimates.
.subckt bugosc_restore vdda vssa pd bias_ok vbp vbn in out
* starved inverter: starve devices equal to the ring's (8/2 p, 8/10 n), switches equal to a
* ring stage's (1/0.3 p, 0.5/0.3 n), so the last ring node sees the load of every other node
XMAPS psa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAPW inner in psa vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMANW inner in nsa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMANS nsa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS at L = 0.35 (W grown to keep the drive): an off pfet_01v8 at L = 0.15 leaks 57 nA/um at
* ff, 85 C, and the output PMOS is off in power-down.
* small inverter: 2.8 uA into about 4 fF swings inner in about 1.5 ns, so its crowbar
* (about 40 uA peak for a third of that) costs about 0.3 uA at 8 MHz
* mid's pull-down passes a series switch on bias_ok (twice the width, so the rising clk_ring edge
* keeps its speed), and a PMOS on bias_ok pulls mid high while bias_ok = 0: clk_ring held low
XMBN mid inner mbn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBE mbn bias_ok vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L = 0.35: off while running, at ff_hot an L = 0.15 PMOS would leak tens of nA
XMBH mid bias_ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP mid inner vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
* output inverter, x2: 20 fF with edges of about 0.3 ns, sharp for the clock gates' latches
XMCN out mid vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCP out mid vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-down clamps: inner and input to vssa (long enough to leak little, strong enough to win
* against a floating node)
XMKI inner pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKIN in pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_inner inner vssa 1f   $ wire load estimate
Cw_mid mid vssa 1f   $ wire load estimate
Cw_out out vssa 5f   $ wire load estimate: clk_ring to the clock gates
.ends bugosc_restore
