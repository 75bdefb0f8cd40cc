enfall: en falls at a set offset from a rising edge of the ungated ring clock, then wakes again
* Figure for a row of the project's own (design review S1): enfall.glitches, with the offset as
* run (enfall.en_off_ns, measured). One offset a run: the parameter en_off (ns; en's fall, at
* half the supply, after the clk_ring edge; negative: before it), swept with
* `signoff sim signoff/bugosc.toml enfall --at en_off=-3,-2.5,...` (make enfall).
* Circuit: ip/bugosc.spice, the whole macro as in the macro bench (transistors; the qualifier
* rtl/bugosc_qual.sv Verilated in d_cosim, the product library); clk_out drives a kit clkbuf_4
* and 10 fF of wire; en through 50 ohm with 100 ps edges.
* Transients, every one of the same circuit:
* 1. The 8 MHz code at 27 C and 1.8 V (trim_windows.ctl, search mode, on xdut.clk_ring), each
*    window from the operating point with en high, as in the macro bench.
* 2. The settled reference at the corner (design review D2), as in the macro bench: its mean
*    period is the final period that pulses are judged against (a third of it).
* 3. At the corner, from the operating point with en low (the qualifier parks the blocks within
*    a few cycles): en rises at T1 = 1 us (wake 1) and stays; the run ends 0.2 us after
*    T1 + W, W = 1.2 us + 42 final periods (the count, filt, and 9 or more gated periods with
*    the filter in, as in the macro bench). t_e is the first rising clk_ring edge after T1 + W;
*    the gate must be open by then, or the run stops with an error.
* 4. The same as 3, but en falls through half the supply at t_e + en_off (its 100 ps edge
*    centred there), rises again 1 us after t_e (wake 2), and the run ends W after that.
* Up to t_e the fourth transient repeats the third (the same steps and sources), so the edge
* comes back where it was; the offset that was run is measured (benches/enfall_post.py: en's
* fall against the nearest rising clk_ring edge, both at half the supply) and printed.
* reltol 1e-4 for runs 2-4, for the kit clock gate's latch (doc/failures.md).
* Figures: benches/enfall_post.py reads clk_out, clk_ok, en and clk_ring of run 4 and the final
* period of run 2 (glitches over the whole record, en_off_ns, f_out_mhz, gated_periods).
.param en_off=0
.include ../ip/bugosc.spice
.model bugosc_qual_cosim d_cosim(simulation="$ROOT/build/cosim/bugosc_qual_cosim.so" delay=300p)
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vddd}
* en: a bench source through 50 ohm
Ven en_s 0 pwl(0 0)
Ren en_s en 50
* carries en_off (ns) into the control block; no part of the circuit
Voff en_off_ns 0 {en_off}
Roff en_off_ns 0 1meg
.include trim_pins.inc
Xdut vdda 0 vddd en trim0 trim1 trim2 trim3 trim4 trim5 clk_out clk_ok bugosc
Xload clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 10f   $ the integrator's wire to the clock buffer
* operating points: bias_ok steered high (the start-up precharge off), the ring's last node held
* low so that a window's ring starts at once (in runs 3 and 4 the ring is parked low there anyway)
.nodeset v(xdut.bias_ok)={vddd}
.ic v(xdut.ring)=0
.control
set num_threads=1
save v(clk_out) v(clk_ok) v(en) v(xdut.clk_ring) v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok)
save v(xdut.filt)
* results that outlive their analysis live in the constants plot: made here, before any run
let vh = 0
let vth = 0
let p_final = 0
let t1 = 1u
let t_w = 0
let t_s = 0
let t_run = 0
let t_e = 0
let t_f = 0
let t_end = 0
let off_s = @voff[dc] * 1e-9
let v_corner = @vsupa[dc]
let vd_corner = @vsupd[dc]
set t_corner = $temp
* ---- 1. the 8 MHz code, at 27 C and 1.8 V, each window from its operating point, en high ----
alter @vsupa[dc] = 1.8
alter @vsupd[dc] = 1.8
option temp=27
let p = vector(2)
let p[0] = 0
let p[1] = 1.8
alter @ven[pwl] = p
set tw_clk = xdut.clk_ring
set tw_high = xdut.bias_ok
let tw_run = 1u
let tw_meas = 1.5u
let tw_vhi = 1.8
let tw_vset = v_corner
let tw_search = 1
.endc
.include trim_windows.ctl
.control
echo "code_8mhz = $&code8"
* ---- 2. the settled reference: the 8 MHz code at the corner, from its operating point ----
option reltol=1e-4
alter @vsupa[dc] = v_corner
alter @vsupd[dc] = vd_corner
option temp=$t_corner
let vh = vd_corner
let vth = vh / 2
let p = vector(2)
let p[0] = 0
let p[1] = vh
alter @ven[pwl] = p
let tw_search = 0
let tw_n = 1
let tw_codes[0] = code8
let tw_vhi = v_corner
let tw_vset = v_corner
.endc
.include trim_windows.ctl
.control
let p_final = 1 / tw_f[0]
let f_settled_mhz = 1e-6 / p_final
echo "f_settled_mhz = $&f_settled_mhz"
* ---- 3. wake 1 at T1, to the clk_ring edge after T1 + W ----
unset tw_high
let t_w = 1.2u + 42 * p_final
let t_s = t1 + t_w
let t_run = t_s + 0.2u
let p = vector(6)
let p[0] = 0
let p[1] = 0
let p[2] = t1
let p[3] = 0
let p[4] = t1 + 0.1n
let p[5] = vh
alter @ven[pwl] = p
tran 1n $&t_run
meas tran m_e when v(xdut.clk_ring)=$&vth rise=1 from=$&t_s
meas tran m_ok find v(clk_ok) at=$&m_e
if m_ok lt vth
  echo "enfall: error: clk_ok is not up W after wake 1: the gate never opened"
  quit 1
end
let t_e = m_e
let t_f = t_e + off_s
let t_end = t_e + 1u + t_w
* ---- 4. the same, en falling at t_e + en_off, wake 2 at t_e + 1 us ----
let p = vector(14)
let p[0] = 0
let p[1] = 0
let p[2] = t1
let p[3] = 0
let p[4] = t1 + 0.1n
let p[5] = vh
let p[6] = t_f - 50p
let p[7] = vh
let p[8] = t_f + 50p
let p[9] = 0
let p[10] = t_e + 1u
let p[11] = 0
let p[12] = t_e + 1u + 0.1n
let p[13] = vh
alter @ven[pwl] = p
tran 1n $&t_end
let t_e_us = t_e * 1e6
echo "edge_at_us = $&t_e_us"
* ---- waveforms and the settled period for benches/enfall_post.py ----
set wr_singlescale
set wr_vecnames
wrdata enfall_wave.txt v(clk_out) v(clk_ok) v(en) v(xdut.clk_ring)
* for a designer reading a failed run: the qualifier's side
wrdata enfall_debug.txt v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok) v(xdut.filt)
let p_final_ns = p_final * 1e9
echo "vhigh = $&vh" > enfall_info.txt
echo "en_off_set = $&off_s" >> enfall_info.txt
echo "final_period_ns = $&p_final_ns" >> enfall_info.txt
.endc
.end
