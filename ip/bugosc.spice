* bugosc: top of the macro, an 8.00 MHz trimmed current-starved ring oscillator with power-down
* and a qualified, glitch-free wake-up. Hand-written.
* Ports: vdda vssa vddd en trim0..trim5 clk_out clk_ok.  vddd is the logic supply (equal to vdda).
* Two subcircuits: bugosc_analog (reference, core, sense, decaps, restorer: what the analog benches run,
* with its port pairs idac/vbp and ring_in/ring_out still apart), and bugosc (the macro: the
* analog part with its pairs joined, the kit inverter on en, the wake-up qualifier run in d_cosim,
* the kit clock gates and buffers, the output buffer).
* The qualifier's model card (d_cosim, a Verilated library built by make) is given by the bench:
*   .model bugosc_qual_cosim d_cosim(simulation="<build>/cosim/bugosc_qual_cosim.so" delay=300p)
* (300 ps stands in for a dfrtp_1's clock-to-Q at tt: Verilated flops have none).

.subckt bugosc_analog vdda vssa pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in
+ ring_out clk_ring bias_ok filt
Xref vdda vssa pd iref iok iov bugosc_ref
Xcore vdda vssa pd pd_b iref sd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out
+ vbpf filt bugosc_core
Xsense vdda vssa pd iref sd iok bias_ok pd_b iov bugosc_sense
Xdecap vdda vssa vbpf vbn bugosc_decap
* the restorer's starved inverter takes the filtered starve PMOS line vbpf, like the ring's
* stages: on vbp its switching kicked the diode node by 3 mV just before each clk_ring edge, and
* the bypass, opening just after an edge, froze a 0.5 mV step into vbpf (0.8 % of the period at
* ss_cold_hi; hand runs of the analog part, schematic)
Xrest vdda vssa pd bias_ok vbpf vbn ring_out clk_ring bugosc_restore
Cw_iref iref vssa 5f   $ wire load estimate: reference to mirror, about 50 um of metal 1
.ends bugosc_analog

.subckt bugosc vdda vssa vddd en trim0 trim1 trim2 trim3 trim4 trim5 clk_out clk_ok
* enable through the kit inverter (1 = run)
Xenb en vssa vssa vddd vddd en_b sky130_fd_sc_hd__inv_1
* analog part: idac joined to the vbp diode, the ring closed
Xan vdda vssa pd trim0 trim1 trim2 trim3 trim4 trim5 vbp vbp vbn ring ring clk_ring bias_ok
+ filt bugosc_analog
* filt (1 = the bias filter on the starve gates is in, its bypass open): from the qualifier, 15
* cycles after clk_ok; 0 from the stop on (the core also closes the bypass while pd = 1)
* wake-up qualifier (rtl/bugosc_qual.sv) in d_cosim: one input and one output vector, MSB first
Aadc [clk_ring cnt_clk bias_ok en_b] [d_clk d_cnt d_bok d_enb] bugosc_adc
Aqual [d_clk d_cnt d_bok d_enb] [d_gate d_ok d_pd d_cnten d_filt] bugosc_qual_cosim
Adac [d_gate d_ok d_pd d_cnten d_filt] [gate_en_q clk_ok_q pd_q cnt_en_q filt_q] bugosc_dac
* its outputs drive the analog world through kit buffers, as its flops would
Xbgate gate_en_q vssa vssa vddd vddd gate_en sky130_fd_sc_hd__buf_1
Xbok clk_ok_q vssa vssa vddd vddd clk_ok sky130_fd_sc_hd__buf_1
Xbpd pd_q vssa vssa vddd vddd pd sky130_fd_sc_hd__buf_1
Xbcnt cnt_en_q vssa vssa vddd vddd cnt_en sky130_fd_sc_hd__buf_1
Xbfilt filt_q vssa vssa vddd vddd filt sky130_fd_sc_hd__buf_1
* the qualifier's own clock gate (stops its counter after the count) and the output clock gate
Xcgcnt clk_ring cnt_en vssa vssa vddd vddd cnt_clk sky130_fd_sc_hd__dlclkp_1
Xcgout clk_ring gate_en vssa vssa vddd vddd gclk sky130_fd_sc_hd__dlclkp_1
Xob vdda vssa gclk bias_ok clk_out bugosc_outbuf
* the qualifier's flops load the clocks (estimate: Liberty CLK pin capacitance of dfrtp_1,
* 1.79 fF at tt, times the flops on each clock)
* estimate: 7 flops on clk_ring (s1, run_s, s1_ok, run_gen, cnt_en, open_q, pd_q)
Cpin_ring clk_ring vssa 12.5f
* estimate: 7 flops on cnt_clk (5 counter bits, cnt_gen, filt_q)
Cpin_cnt cnt_clk vssa 12.5f
.model bugosc_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p
+ fall_delay=50p)
.model bugosc_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p
+ t_fall=100p)
.ends bugosc
