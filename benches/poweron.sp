poweron: the whole macro's power-on with en held high, from every flop and latch of its logic at 1
* Figures for rows of the project's own (design review C2, D4): poweron.glitches,
* poweron.period_err_pct, poweron.wake_us; the run is an error when clk_ok never rises.
* Circuit: ip/bugosc.spice, the whole macro as in the macro bench: reference, core (with its vbp
* filter), sense, decaps, restorer and output buffer as transistors, the kit inverter, clock gates
* and buffers as transistors, the wake-up qualifier (rtl/bugosc_qual.sv, Verilated) in d_cosim,
* here from the preset library (rtl/bugosc_qual_cosim_ones.sv, built by rtl/preset.mk): every
* flop at 1 at time 0, cleared by NOT bias_ok at once when bias_ok is low then, as the kit's flops
* are by its level. clk_out drives a kit clkbuf_4 and 10 fF of wire.
* Three kinds of transient, every one of the same circuit:
* 1. The 8 MHz code at 27 C and 1.8 V (trim_windows.ctl, search mode, on xdut.clk_ring), each
*    window from the operating point with en high (bias_ok steered high, the ring's last node held
*    low for the operating point), 0.5 us to settle, then 1 us measured, as in the macro bench.
* 2. The settled reference at the corner's supply and temperature (design review D2): the same
*    window with the 8 MHz code (0.5 us, then 1.5 us measured), every bias line and the filter's
*    node at their DC solution; its mean period is the final period that every gated period is
*    judged against, and f_out_mhz.
*    The filter's bypass stays closed in it, as in the macro bench's: d_cosim sends an output only
*    when it differs from the last one sent, and that table outlives a transient, so the preset's
*    gate_en, clk_ok and filt (1, as at the end of the search's windows) never reach the circuit
*    in a later transient (seen with the library alone; only the first search window had filt
*    at 1). In run 3 the clear at time 0 sets every output to 0, which the circuit then has.
* 3. The power-on at the corner's supply and temperature, from every node at 0 V:
*      0-10 us  vdda, vddd and en ramp together from 0 V to the corner's supply (en is vddd's ramp
*               through 50 ohm, so en is high throughout); the trim pins carry the 8 MHz code on
*               the same ramp, as from flops on vddd
*      t = 0    the qualifier's flops at 1 (the preset library), and both kit clock gates' latches
*               (sky130_fd_sc_hd__dlclkp_1) at 1: their true node a_642_307# (GCLK = CLK and it)
*               at the corner's vddd, its complement a_476_413# at 0 (.ic). With the supply at
*               0 V the true node falls to about 0.13 V at once and then rises with the supply
*               while the latch holds; hand runs of the cell alone with CLK held high and GATE at
*               0 (review C2's case) brought it up at 1 at tt, ss -40 C and ff 85 C from this
*               start (at 0 without it).
*      the run ends 3 us + 42 final periods + 2.5 us after the ramp: the synchroniser, the count
*      and 15 more cycles to filt (the bias filter in) fit with a 3 us start, and the filter runs
*      in for the rest. The run is an error if filt never rises in it.
* reltol 1e-4 and chgtol 1e-13 for runs 2 and 3, as in the macro bench (the kit clock gate's
* latch, doc/failures.md; the step set much as at the default tolerances).
* Figures: benches/poweron_post.py reads clk_out and clk_ok of run 3 and the final period of run 2
* (glitches, period_err_pct, wake_us, first_edge_at_us, clk_ok_at_us, f_out_mhz, f_tail_mhz,
* gated_periods, early_peak_v and early_peak_frac: clk_out's highest level before clk_ok, and
* over vddd then). The deck prints what the logic saw in run 3: when bias_ok rose (and vddd then),
* the first rising clk_ring edge, both latches' true nodes just before it, the qualifier's own
* gate_en and clk_ok before bias_ok rose, and when filt rose.
.include ../ip/bugosc.spice
* KLU as the sparse solver: the default solver's equations, solved faster (pd at tt: 462 s
* against 577 s, side by side)
.option klu
.model bugosc_qual_cosim d_cosim(simulation="$ROOT/build/cosim/bugosc_qual_cosim_ones.so"
+ delay=300p)
Vsupa vdda_s 0 {vdd}
Vrampa vdda vdda_s pwl(0 0)
Vsupd vddd_s 0 {vddd}
Vrampd vddd vddd_s pwl(0 0)
* en: a bench source through 50 ohm (runs 1 and 2: held high; run 3: vddd's ramp)
Ven en_s 0 pwl(0 0)
Ren en_s en 50
.include trim_pins.inc
Xdut vdda 0 vddd en trim0 trim1 trim2 trim3 trim4 trim5 clk_out clk_ok bugosc
Xload clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 10f   $ the integrator's wire to the clock buffer
* operating points of runs 1 and 2: bias_ok steered high (the start-up precharge off), the ring's
* last node held low so that a window's ring starts at once; in run 3 every node is at 0 V
.nodeset v(xdut.bias_ok)={vddd}
* both clock gates' latches at 1 at t = 0 (true node a_642_307#, complement a_476_413#)
.ic v(xdut.ring)=0 v(xdut.xcgout.a_642_307#)={vddd} v(xdut.xcgout.a_476_413#)=0
+ v(xdut.xcgcnt.a_642_307#)={vddd} v(xdut.xcgcnt.a_476_413#)=0
.control
set num_threads=1
save v(clk_out) v(clk_ok) v(vddd) v(xdut.clk_ring) v(xdut.bias_ok) v(xdut.gate_en) v(xdut.pd)
save v(xdut.filt) v(xdut.gate_en_q) v(xdut.clk_ok_q) v(xdut.xcgout.a_642_307#)
save v(xdut.xcgcnt.a_642_307#) v(xdut.vbp) v(xdut.xan.vbpf) v(xdut.vbn) v(xdut.xan.iref)
* results that outlive their analysis live in the constants plot: made here, before any run
let vh = 0
let vth = 0
let p_final = 0
let t_ramp = 10u
let t_end = 0
let bias_ok_at_us = -1
let vddd_at_bias_ok_v = -1
let ring_edge_at_us = -1
let latch_out_v = -1
let latch_cnt_v = -1
let qual_early_v = -1
let filt_at_us = -1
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
let tw_run = 0.5u
let tw_meas = 1u
let tw_vhi = 1.8
let tw_vset = v_corner
let tw_search = 1
.endc
.include trim_windows.ctl
.control
echo "code_8mhz = $&code8"
* ---- 2. the settled reference: the 8 MHz code at the corner, from its operating point ----
option reltol=1e-4 chgtol=1e-13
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
let tw_meas = 1.5u
let tw_vhi = v_corner
let tw_vset = v_corner
.endc
.include trim_windows.ctl
.control
let p_final = 1 / tw_f[0]
let f_settled_mhz = 1e-6 / p_final
echo "f_settled_mhz = $&f_settled_mhz"
* ---- 3. the power-on at the corner's supply and temperature ----
unset tw_high
let t_end = t_ramp + 3u + 42 * p_final + 2.5u
alter @vsupa[dc] = 0
alter @vsupd[dc] = 0
let r = vector(4)
let r[0] = 0
let r[1] = 0
let r[2] = t_ramp
let r[3] = v_corner
alter @vrampa[pwl] = r
let r[3] = vd_corner
alter @vrampd[pwl] = r
alter @ven[pwl] = r
* the trim pins: the code's bits on the same ramp
let r[3] = vd_corner * (floor(code8 / 1) - 2 * floor(code8 / 2))
alter @vtrim0[pwl] = r
let r[3] = vd_corner * (floor(code8 / 2) - 2 * floor(code8 / 4))
alter @vtrim1[pwl] = r
let r[3] = vd_corner * (floor(code8 / 4) - 2 * floor(code8 / 8))
alter @vtrim2[pwl] = r
let r[3] = vd_corner * (floor(code8 / 8) - 2 * floor(code8 / 16))
alter @vtrim3[pwl] = r
let r[3] = vd_corner * (floor(code8 / 16) - 2 * floor(code8 / 32))
alter @vtrim4[pwl] = r
let r[3] = vd_corner * (floor(code8 / 32) - 2 * floor(code8 / 64))
alter @vtrim5[pwl] = r
tran 1n $&t_end
* ---- what the logic saw: bias_ok, the first clk_ring edge, the latches just before it ----
meas tran m_bok when v(xdut.bias_ok)=$&vth rise=1
let bias_ok_at_us = m_bok * 1e6
meas tran m_vd find v(vddd) at=$&m_bok
let vddd_at_bias_ok_v = m_vd
meas tran m_edge when v(xdut.clk_ring)=$&vth rise=1
let ring_edge_at_us = m_edge * 1e6
let t_before = m_edge - 0.5n
meas tran m_lo find v(xdut.xcgout.a_642_307#) at=$&t_before
meas tran m_lc find v(xdut.xcgcnt.a_642_307#) at=$&t_before
let latch_out_v = m_lo
let latch_cnt_v = m_lc
* the qualifier's own gate_en and clk_ok (d_cosim through its bridge, 0 or vddd) before bias_ok
meas tran m_qg max v(xdut.gate_en_q) from=1n to=$&m_bok
meas tran m_qo max v(xdut.clk_ok_q) from=1n to=$&m_bok
let qual_early_v = m_qg
if m_qo gt m_qg
  let qual_early_v = m_qo
end
meas tran m_filt when v(xdut.filt)=$&vth rise=1
let filt_at_us = m_filt * 1e6
echo "bias_ok_at_us = $&bias_ok_at_us"
echo "vddd_at_bias_ok_v = $&vddd_at_bias_ok_v"
echo "ring_edge_at_us = $&ring_edge_at_us"
echo "latch_out_at_edge_v = $&latch_out_v"
echo "latch_cnt_at_edge_v = $&latch_cnt_v"
echo "qual_gate_before_bias_ok_v = $&qual_early_v"
echo "filt_at_us = $&filt_at_us"
* ---- waveforms and the settled period for benches/poweron_post.py ----
set wr_singlescale
set wr_vecnames
wrdata poweron_wave.txt v(clk_out) v(clk_ok) v(vddd)
* for a designer reading a failed run: the logic's side and the bias lines
wrdata poweron_debug.txt v(vddd) v(xdut.clk_ring) v(xdut.bias_ok) v(xdut.gate_en) v(xdut.pd) v(xdut.filt) v(xdut.xcgout.a_642_307#) v(xdut.vbp) v(xdut.xan.vbpf) v(xdut.vbn) v(xdut.xan.iref)
let p_final_ns = p_final * 1e9
echo "vhigh = $&vh" > poweron_info.txt
echo "t_ramp = $&t_ramp" >> poweron_info.txt
echo "final_period_ns = $&p_final_ns" >> poweron_info.txt
.endc
.end
