macro: the whole macro wakes, counts, ungates, stops and wakes again, with the 8 MHz code
* Rows function_tt and function (macro.f_out_mhz), wakeup (macro.wake_us), wakeup_periods
* (macro.period_err_pct), wakeup_glitches (macro.glitches), active_current (macro.i_active_ua,
* tt) and duty_stretch (macro.duty_pct), at each corner's process, supply and temperature.
* Circuit: ip/bugosc.spice, the whole macro: reference, core, decaps, restorer and output buffer
* as transistors, the kit inverter, clock gates and buffers as transistors, the wake-up qualifier
* (rtl/bugosc_qual.sv, Verilated) in d_cosim. clk_out drives a kit clkbuf_4 and 10 fF of wire.
* The 8 MHz code is found first at 27 C and 1.8 V (trim_windows.ctl, search mode, on clk_ring).
* Then, at the corner's supply and temperature, one transient of 21 us:
*   1 us     en rises (wake 1, from power-down with every bias line at its rail)
*   6.5 us   en falls 5 ns after a rising clk_out edge: inside a high phase of the clock
*   7.5 us   en rises (wake 2)
*   13.5 us  en falls 5 ns after a falling clk_out edge: inside a low phase
*   14.5 us  en rises (wake 3); 18.5-21 us is the steady state
* en comes from bench logic (XSPICE flip-flops taking the stop request on a clk_out edge, 100 ps
* edges, 50 ohm), so the stop phase is set, not hoped for.
* Figures: benches/macro_post.py reads clk_out, clk_ok and en (f_out_mhz, wake_us,
* period_err_pct, glitches, duty_pct). The deck prints i_active_ua: the mean current into vdda
* and vddd over 18.5-21 us from the transistors, plus the qualifier's flops, which d_cosim runs
* without current: an estimate from Liberty, printed apart as i_logic_est_ua.
.include ../ip/bugosc.spice
.model bugosc_qual_cosim d_cosim(simulation="$ROOT/build/cosim/bugosc_qual_cosim.so" delay=300p)
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vddd}
.include trim_pins.inc
Xdut vdda 0 vddd en trim0 trim1 trim2 trim3 trim4 trim5 clk_out clk_ok bugosc
Xload clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 10f   $ the integrator's wire to the clock buffer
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
save v(clk_out) v(clk_ok) v(en) v(xdut.clk_ring) i(vsupa) i(vsupd)
save v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok) v(xdut.cnt_clk)
* results that outlive their analysis live in the constants plot: made here, before any run
let vh = 0
let vth = 0
let i_tr_ua = 0
let f_ring = 0
let i_logic_est_ua = 0
let i_active_ua = 0
let v_corner = @vsupa[dc]
let vd_corner = @vsupd[dc]
set t_corner = $temp
* ---- the 8 MHz code, at 27 C and 1.8 V, en high from 0.2 us and never dropped ----
alter @vsupa[dc] = 1.8
alter @vsupd[dc] = 1.8
option temp=27
let p = vector(4)
let p[0] = 0
let p[1] = 0
let p[2] = 0.2u
let p[3] = 1.8
alter @vreqh[pwl] = p
alter @vreql[pwl] = p
let q = vector(6)
let q[0] = 0
let q[1] = 0
let q[2] = 0.2u
let q[3] = 1.8
let q[4] = 0.3u
let q[5] = 0
alter @vseth[pwl] = q
set tw_clk = xdut.clk_ring
let tw_run = 3.5u
let tw_meas = 1u
let tw_vhi = 1.8
let tw_vset = v_corner
let tw_search = 1
.endc
.include trim_windows.ctl
.control
echo "code_8mhz = $&code8"
* ---- the run at the corner's supply and temperature ----
alter @vsupa[dc] = v_corner
alter @vsupd[dc] = vd_corner
option temp=$t_corner
let vh = vd_corner
let vth = vh / 2
* reqh: run from 1 us; stop request at 6.5 us (taken on a rising clk_out edge); run from 7.5 us
let p = vector(12)
let p[0] = 0
let p[1] = 0
let p[2] = 1u
let p[3] = vh
let p[4] = 6.5u
let p[5] = vh
let p[6] = 6.5001u
let p[7] = 0
let p[8] = 7.5u
let p[9] = 0
let p[10] = 7.5001u
let p[11] = vh
alter @vreqh[pwl] = p
* seth: wake pulses at 1 us and 7.5 us
let ps = vector(16)
let ps[0] = 0
let ps[1] = 0
let ps[2] = 1u
let ps[3] = 0
let ps[4] = 1.0001u
let ps[5] = vh
let ps[6] = 1.1u
let ps[7] = vh
let ps[8] = 1.1001u
let ps[9] = 0
let ps[10] = 7.5u
let ps[11] = 0
let ps[12] = 7.5001u
let ps[13] = vh
let ps[14] = 7.6u
let ps[15] = vh
alter @vseth[pwl] = ps
* reql: run; stop request at 13.5 us (taken on a falling clk_out edge); run from 14.5 us
let p = vector(10)
let p[0] = 0
let p[1] = vh
let p[2] = 13.5u
let p[3] = vh
let p[4] = 13.5001u
let p[5] = 0
let p[6] = 14.5u
let p[7] = 0
let p[8] = 14.5001u
let p[9] = vh
alter @vreql[pwl] = p
* setl: wake pulse at 14.5 us
let p = vector(10)
let p[0] = 0
let p[1] = 0
let p[2] = 14.5u
let p[3] = 0
let p[4] = 14.5001u
let p[5] = vh
let p[6] = 14.6u
let p[7] = vh
let p[8] = 14.6001u
let p[9] = 0
alter @vsetl[pwl] = p
* reltol 1e-4: at the default 1e-3 a 1 ns step at ff_hot flipped the kit clock gate's latch
* node with its clock and input steady (a Newton solution on the wrong side of the keeper); the
* tighter tolerance costs about twice the steps
option reltol=1e-4
tran 1n 21u
* ---- active current, 18.5-21 us: the transistors, plus the qualifier's flops (estimate) ----
meas tran ia avg i(vsupa) from=18.5u to=21u
meas tran id avg i(vsupd) from=18.5u to=21u
let i_tr_ua = -(ia + id) * 1e6
* The qualifier's flops on the ungated clock (seven: s1, run_s, s1_ok, run_gen, cnt_en, open_q,
* pd_q) take 40.5 fJ a cycle each: sky130_fd_sc_hd__dfrtp_1, CLK internal power in the
* tt_025C_1v80 Liberty (rise 16.0 fJ + fall 24.5 fJ at 0.1-0.3 ns). The counter's clock is
* stopped in steady state.
meas tran tr1 when v(xdut.clk_ring)=$&vth rise=1 from=18.5u
meas tran tr11 when v(xdut.clk_ring)=$&vth rise=11 from=18.5u
let f_ring = 10 / (tr11 - tr1)
let i_logic_est_ua = 7 * 40.5e-15 * f_ring / vh * 1e6
let i_active_ua = i_tr_ua + i_logic_est_ua
echo "i_transistors_ua = $&i_tr_ua"
echo "i_logic_est_ua = $&i_logic_est_ua"
echo "i_active_ua = $&i_active_ua"
* ---- waveforms for benches/macro_post.py ----
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(clk_out) v(clk_ok) v(en)
* for a designer reading a failed run: the qualifier's side
wrdata macro_debug.txt v(xdut.clk_ring) v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok) v(xdut.cnt_clk)
echo "vhigh = $&vh" > macro_info.txt
.endc
.end
