* clk_ring_load.inc: what the macro hangs on clk_ring, for the benches that run bugosc_analog
* alone: the two kit clock gates' CLK pins (gates held closed) and the qualifier's seven flops.
* Hand-written; included by those benches.
Xcg1 clk_ring 0 0 0 vdda vdda g1 sky130_fd_sc_hd__dlclkp_1
Xcg2 clk_ring 0 0 0 vdda vdda g2 sky130_fd_sc_hd__dlclkp_1
Cpin clk_ring 0 12.5f   $ estimate: the qualifier's 7 flops' CLK pins (Liberty, 1.79 fF each)
