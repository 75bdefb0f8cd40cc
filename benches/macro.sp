macro: the whole macro wakes, counts, ungates, puts its bias filter in, stops and wakes again
* Rows function_tt and function (macro.f_out_mhz), wakeup (macro.wake_us), wakeup_periods
* (macro.period_err_pct), wakeup_glitches (macro.glitches), active_current (macro.i_active_ua,
* tt) and duty_stretch (macro.duty_pct), at each corner's process, supply and temperature.
* Circuit: ip/bugosc.spice, the whole macro: reference, core (with its vbp filter), sense, decaps,
* restorer and output buffer as transistors, the kit inverter, clock gates and buffers as
* transistors, the wake-up qualifier (rtl/bugosc_qual.sv, Verilated) in d_cosim. clk_out drives a
* kit clkbuf_4 and 10 fF of wire.
* Three kinds of transient, every one of the same circuit:
* 1. The 8 MHz code at 27 C and 1.8 V (trim_windows.ctl, search mode, on xdut.clk_ring). Each
*    code's window starts from the operating point with en high (bias_ok steered high, so the
*    start-up precharge is off as in a settled run; the ring's last node held low for the operating
*    point, so the ring starts at once), 0.5 us to settle, then 1 us measured.
* 2. The settled reference at the corner's supply and temperature (design review D2): the same
*    window with the 8 MHz code (0.5 us, then 1.5 us measured). Every bias line starts at its DC
*    solution, the filter's node with
*    them (its bypass is closed until the qualifier's filt rises, after 31 counted cycles, later
*    than the window), and the filter's node carries no DC current, so the window's mean period is
*    the period of the settled macro with its filter in: the "final" period of every judgement
*    below, and f_out_mhz. Its mean v(vbp) is the settled diode level.
* 3. The run at the corner's supply and temperature, from the operating point with en low (the
*    analog blocks run there, and the qualifier parks them within a few cycles):
*      T1 = 3 us      en rises: wake 1, after the power-down printed as pd_before_wake_us (from pd
*                     rising to en rising), with park_dev_mv, the largest distance of the parked
*                     bias and ring nodes from their rails at T1 (design review C8)
*      T1 + Ws        en falls 5 ns after a rising clk_out edge: inside a high phase of the clock
*      T1 + Ws + 1 us en rises (wake 2)
*      ... + Ws       en falls 5 ns after a falling clk_out edge: inside a low phase
*      ... + 1 us     en rises (wake 3) and stays; the run ends W + 1 us later
*    Ws = 0.9 us + 24 settled periods: bias_ok rises 0.45-0.95 us after en (the gate line's
*    overshoot gone: bugosc_sense), clk_ok about 18.5 periods later and filt 33 periods later, so
*    wakes 1 and 2 stop after clk_ok and before filt, also when a wake after 1 us of power-down
*    starts sooner (the pd bench stops a run with the filter in). W = 2 us + 36 settled periods:
*    the last 1.5 us of wake 3 (the active-current window) have the filter in.
* en comes from bench logic (XSPICE flip-flops taking the stop request on a clk_out edge, 100 ps
* edges, 50 ohm), so the stop phase is set, not hoped for.
* Figures: benches/macro_post.py reads clk_out, clk_ok, en, filt, vbpf and vbp of run 3 and the
* settled period and diode level of run 2 (f_out_mhz, wake_us, period_err_pct, glitches, duty_pct,
* and the filter node's distance from the settled diode level at each opening). The deck prints
* i_active_ua: the mean current into vdda and vddd over the last 1.5 us of run 3 (the filter in,
* steady state; an error if filt is not high there) from the transistors, plus the qualifier's flops, which d_cosim runs without
* current: an estimate from Liberty, printed apart as i_logic_est_ua.
.include ../ip/bugosc.spice
* KLU as the sparse solver: the default solver's equations, solved faster (pd at tt: 462 s
* against 577 s, side by side)
.option klu
.model bugosc_qual_cosim d_cosim(simulation="$ROOT/build/cosim/bugosc_qual_cosim.so" delay=300p)
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vddd}
.include trim_pins.inc
Xdut vdda 0 vddd en trim0 trim1 trim2 trim3 trim4 trim5 clk_out clk_ok bugosc
Xload clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 10f   $ the integrator's wire to the clock buffer
* operating points: bias_ok steered high (the start-up precharge off), the ring's last node held
* low so that a window's ring starts at once (in run 3 the ring is parked low there anyway)
.nodeset v(xdut.bias_ok)={vddd}
.ic v(xdut.ring)=0
* ---- en from bench logic: run requests (1 = run) taken on clk_out edges; wake pulses set ----
Vreqh reqh 0 pwl(0 0)
Vreql reql 0 pwl(0 1)
Vseth seth 0 pwl(0 0)
Vsetl setl 0 pwl(0 0)
Vzero zero 0 0
Abin [clk_out reqh reql seth setl zero] [dclk dreqh dreql dseth dsetl dzero] bench_adc
Ainv dclk dclkb bench_inv
Affh dreqh dclk dseth dzero qh qhb bench_dff0
Affl dreql dclkb dsetl dzero ql qlb bench_dff1
Aand [qh ql] den bench_and
Aout [den] [en_s] bench_dac
Ren en_s en 50
.model bench_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12
+ fall_delay=1e-12)
.model bench_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model bench_dff0 d_dff(clk_delay=5e-9 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model bench_dff1 d_dff(clk_delay=5e-9 set_delay=1e-12 reset_delay=1e-12 ic=1)
.model bench_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bench_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p
+ t_fall=100p)
.control
set num_threads=1
save v(clk_out) v(clk_ok) v(en) v(xdut.clk_ring) i(vsupa) i(vsupd) v(xdut.filt) v(xdut.xan.vbpf)
save v(xdut.vbp) v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok) v(xdut.cnt_clk) v(xdut.vbn)
save v(xdut.xan.iref) v(xdut.ring)
* results that outlive their analysis live in the constants plot: made here, before any run
let vh = 0
let vth = 0
let i_tr_ua = 0
let f_ring = 0
let i_logic_est_ua = 0
let i_active_ua = 0
let p_final = 0
let vbp_settled = 0
let filt_max = 0
let t_w = 0
let t1 = 3u
let t_end = 0
let t_pd = 0
let pd_before_wake_us = 0
let park_dev_mv = 0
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
alter @vreqh[pwl] = p
alter @vseth[pwl] = p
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
* reltol 1e-4 from here: at the default 1e-3 a 1 ns step at ff_hot flipped the kit clock gate's
* latch node with its clock and input steady (a Newton solution on the wrong side of the keeper),
* a false glitch on clk_out. chgtol 1e-13 keeps the floor of the charges' truncation error,
* reltol times chgtol, at the default's 1e-17 C, which sets the step here: run 3 at tt took 38934
* time points against 69329 with chgtol at its default 1e-14, with the same wake-up (within 3 ns),
* no glitch and the period error within 0.05 points at each corner. The settled window runs at
* the same tolerances as run 3, which it is the reference of; the search's windows (clk_ring,
* before the gates) at the defaults.
option reltol=1e-4 chgtol=1e-13
alter @vsupa[dc] = v_corner
alter @vsupd[dc] = vd_corner
option temp=$t_corner
let vh = vd_corner
let vth = vh / 2
let p = vector(2)
let p[0] = 0
let p[1] = vh
alter @vreqh[pwl] = p
alter @vseth[pwl] = p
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
meas tran m_vbp avg v(xdut.vbp) from=$&tw_ta to=$&tw_tb
meas tran m_filt max v(xdut.filt) from=0 to=$&tw_tb
let vbp_settled = m_vbp
let filt_max = m_filt
if filt_max gt vth
  echo "macro: error: filt rose within the settled window (the filter's node did not start settled)"
  quit 1
end
let f_settled_mhz = 1e-6 / p_final
echo "f_settled_mhz = $&f_settled_mhz"
* ---- 3. the run at the corner's supply and temperature ----
unset tw_high
let t_w = 2u + 36 * p_final
let t2 = t1 + 0.9u + 24 * p_final
let t3 = t2 + 1u
let t4 = t3 + 0.9u + 24 * p_final
let t5 = t4 + 1u
let t_end = t5 + t_w + 1u
* reqh: run from T1; stop request at T1 + W (taken on a rising clk_out edge); run again from wake 2
let p = vector(12)
let p[0] = 0
let p[1] = 0
let p[2] = t1
let p[3] = vh
let p[4] = t2
let p[5] = vh
let p[6] = t2 + 0.1n
let p[7] = 0
let p[8] = t3
let p[9] = 0
let p[10] = t3 + 0.1n
let p[11] = vh
alter @vreqh[pwl] = p
* seth: wake pulses at T1 and at wake 2
let ps = vector(16)
let ps[0] = 0
let ps[1] = 0
let ps[2] = t1
let ps[3] = 0
let ps[4] = t1 + 0.1n
let ps[5] = vh
let ps[6] = t1 + 0.1u
let ps[7] = vh
let ps[8] = t1 + 0.1001u
let ps[9] = 0
let ps[10] = t3
let ps[11] = 0
let ps[12] = t3 + 0.1n
let ps[13] = vh
let ps[14] = t3 + 0.1u
let ps[15] = vh
alter @vseth[pwl] = ps
* reql: run; stop request at the second stop (taken on a falling clk_out edge); run from wake 3
let p = vector(10)
let p[0] = 0
let p[1] = vh
let p[2] = t4
let p[3] = vh
let p[4] = t4 + 0.1n
let p[5] = 0
let p[6] = t5
let p[7] = 0
let p[8] = t5 + 0.1n
let p[9] = vh
alter @vreql[pwl] = p
* setl: wake pulse at wake 3
let p = vector(10)
let p[0] = 0
let p[1] = 0
let p[2] = t5
let p[3] = 0
let p[4] = t5 + 0.1n
let p[5] = vh
let p[6] = t5 + 0.1u
let p[7] = vh
let p[8] = t5 + 0.1001u
let p[9] = 0
alter @vsetl[pwl] = p
tran 1n $&t_end
* ---- the first power-down (design review C8): how long, and the parked nodes at its end ----
meas tran m_tpd when v(xdut.pd)=$&vth rise=1
let t_pd = m_tpd
let pd_before_wake_us = (t1 - t_pd) * 1e6
meas tran m_p1 find v(xdut.vbp) at=$&t1
meas tran m_p2 find v(xdut.xan.vbpf) at=$&t1
meas tran m_p3 find v(xdut.vbn) at=$&t1
meas tran m_p4 find v(xdut.xan.iref) at=$&t1
meas tran m_p5 find v(xdut.ring) at=$&t1
let park = vector(5)
let park[0] = abs(v_corner - m_p1)
let park[1] = abs(v_corner - m_p2)
let park[2] = abs(m_p3)
let park[3] = abs(m_p4)
let park[4] = abs(m_p5)
let park_dev_mv = 1e3 * vecmax(park)
echo "pd_before_wake_us = $&pd_before_wake_us"
echo "park_dev_mv = $&park_dev_mv"
* ---- active current over the last 1.5 us, the filter in: the transistors, plus the qualifier's
* flops ----
let t_ia = t_end - 1.5u
meas tran m_fmin min v(xdut.filt) from=$&t_ia to=$&t_end
if m_fmin lt vth
  echo "macro: error: filt is not high through the active-current window"
  quit 1
end
meas tran ia avg i(vsupa) from=$&t_ia to=$&t_end
meas tran id avg i(vsupd) from=$&t_ia to=$&t_end
let i_tr_ua = -(ia + id) * 1e6
* The qualifier's flops on the ungated clock (seven: s1, run_s, s1_ok, run_gen, cnt_en, open_q,
* pd_q) take 40.5 fJ a cycle each: sky130_fd_sc_hd__dfrtp_1, CLK internal power in the
* tt_025C_1v80 Liberty (rise 16.0 fJ + fall 24.5 fJ at 0.1-0.3 ns). The counter's clock (its
* five bits, cnt_gen and filt_q) is stopped in steady state.
meas tran tr1 when v(xdut.clk_ring)=$&vth rise=1 from=$&t_ia
meas tran tr6 when v(xdut.clk_ring)=$&vth rise=6 from=$&t_ia
let f_ring = 5 / (tr6 - tr1)
let i_logic_est_ua = 7 * 40.5e-15 * f_ring / vh * 1e6
let i_active_ua = i_tr_ua + i_logic_est_ua
echo "i_transistors_ua = $&i_tr_ua"
echo "i_logic_est_ua = $&i_logic_est_ua"
echo "i_active_ua = $&i_active_ua"
* ---- waveforms and the settled reference for benches/macro_post.py ----
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(clk_out) v(clk_ok) v(en) v(xdut.filt) v(xdut.xan.vbpf) v(xdut.vbp)
* for a designer reading a failed run: the qualifier's side and the bias lines
wrdata macro_debug.txt v(xdut.clk_ring) v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok) v(xdut.cnt_clk) v(xdut.vbn) v(xdut.xan.iref)
let p_final_ns = p_final * 1e9
echo "vhigh = $&vh" > macro_info.txt
echo "final_period_ns = $&p_final_ns" >> macro_info.txt
echo "vbp_settled = $&vbp_settled" >> macro_info.txt
.endc
.end
