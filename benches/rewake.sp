rewake: the whole macro wakes again after power-downs of 10, 25, 40 and 60 ns
* Rows rewake_wakeup (rewake.wake_us), rewake_periods (rewake.period_err_pct) and
* rewake_glitches (rewake.glitches), at each corner's process, supply and temperature: en is
* asynchronous to the ring, so it may come back at any time after the qualifier has raised pd,
* and the reference must start again from whatever state its clamps have reached by then.
* Circuit: ip/bugosc.spice, the whole macro as in the macro bench (transistors, the core
* extracted; the qualifier rtl/bugosc_qual.sv Verilated in d_cosim); clk_out drives a kit
* clkbuf_4 and 10 fF of wire. en comes from bench logic through 1 kohm with 2 ns edges.
* Transients, every one of the same circuit:
* 1. The 8 MHz code at 27 C and 1.8 V (trim_windows.ctl, search mode), as in the macro bench.
* 2. The settled reference at the corner, as in the macro bench: its mean period is the final
*    period that every gated period is judged against (design review D2).
* 3. At the corner, from the operating point with en low: the blocks run there, as after a long
*    run, until the qualifier parks them a few cycles in (pd rises; an error stops the run if
*    that is not within 1 us). Wake k (k = 1..4) follows a power-down of H(k) = 10, 25, 40 and
*    60 ns: bench logic sets en when pd, read at half the supply, has been high H(k) (the
*    hold as run is measured from pd to en, both at half the supply).
*      pd + H(1)          wake 1, after the park
*      TF(k), k = 1..3    en falls, TF(1) = 1 us + WC, TF(k+1) = TF(k) + 0.7 us + WC, at no
*                         set phase of the ring; the qualifier raises pd a few cycles later,
*                         and en rises H(k+1) after that (wake k+1)
*      end                TF(3) + 0.7 us + W, W = 2 us + 36 final periods: wake 4 counts,
*                         puts the filter in and runs on with it, as the macro bench's last wake
*    WC = 5.5 us: a wake that never raises clk_ok counts its whole window, more than the 5 us
*    limit. 0.7 us covers the qualifier's stop (two to three cycles: 0.27-0.53 us in the runs
*    at tt, ss_cold and ss_cold_hi) and the longest H; an error stops the run if a window came
*    out shorter than WC or a hold is off its setting by more than 2 ns.
* Figures: benches/macro_post.py, the macro bench's arithmetic, reads the waveforms of run 3
* and the settled period and diode level of run 2, which this deck writes in its own run folder
* under the macro bench's file names: wake_us (the longest of the four wakes, from en rising to
* the first gated edge after clk_ok), period_err_pct (every gated period of every wake against
* the settled period), glitches, and the rest that the macro bench prints. The deck prints each
* hold as run (hold1_ns .. hold4_ns) and bias_ok's rise after each return (bok1_us .. bok4_us:
* 0 where bias_ok never fell, 99 where it did not rise again within the window).
* reltol 1e-4 and chgtol 1e-13 for runs 2 and 3, as in the macro bench (the kit clock gate's
* latch, doc/failures.md; the step set much as at the default tolerances).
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
* ---- en from bench logic: a flop set by pd delayed H(k) while case k is armed (and held set
* through vset for runs 1 and 2), cleared by stop pulses ----
Vset vset 0 pwl(0 0)
Vstop vstop 0 pwl(0 0)
Varm1 varm1 0 pwl(0 0)
Varm2 varm2 0 pwl(0 0)
Varm3 varm3 0 pwl(0 0)
Varm4 varm4 0 pwl(0 0)
Abin [xdut.pd vset vstop varm1 varm2 varm3 varm4] [dpd dset dstop da1 da2 da3 da4] bench_adc
* the adc reads pd at half the supply; the dac's 2 ns edge crosses half the supply 1 ns after
* its event: so each delay is H(k) - 1 ns
Ad1 dpd dpd1 bench_d10
Ad2 dpd dpd2 bench_d25
Ad3 dpd dpd3 bench_d40
Ad4 dpd dpd4 bench_d60
Ag1 [da1 dpd1] dr1 bench_and
Ag2 [da2 dpd2] dr2 bench_and
Ag3 [da3 dpd3] dr3 bench_and
Ag4 [da4 dpd4] dr4 bench_and
Aor [dset dr1 dr2 dr3 dr4] dsetall bench_or
Azero [dzero_s] [dzero] bench_adc1
Vzero dzero_s 0 0
Aff dzero dzero dsetall dstop den denb bench_dff
Aout [den] [en_s] bench_dac
Ren en_s en 1k
.model bench_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12
+ fall_delay=1e-12)
.model bench_adc1 adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12
+ fall_delay=1e-12)
.model bench_d10 d_buffer(rise_delay=9e-9 fall_delay=9e-9)
.model bench_d25 d_buffer(rise_delay=24e-9 fall_delay=24e-9)
.model bench_d40 d_buffer(rise_delay=39e-9 fall_delay=39e-9)
.model bench_d60 d_buffer(rise_delay=59e-9 fall_delay=59e-9)
.model bench_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bench_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model bench_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0)
.model bench_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=2n
+ t_fall=2n)
.control
set num_threads=1
save v(clk_out) v(clk_ok) v(en) v(xdut.clk_ring) v(xdut.filt) v(xdut.xan.vbpf) v(xdut.vbp)
save v(xdut.pd) v(xdut.bias_ok) v(xdut.gate_en)
* results that outlive their analysis live in the constants plot: made here, before any run
let vh = 0
let vth = 0
let p_final = 0
let vbp_settled = 0
let t_wc = 5.5u
let t_w = 0
let t_end = 0
let tf = vector(3)
let holds = vector(4)
let hold_v = vector(4)
let bok_v = vector(4)
let holds[0] = 10n
let holds[1] = 25n
let holds[2] = 40n
let holds[3] = 60n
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
alter @vset[pwl] = p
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
alter @vset[pwl] = p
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
let vbp_settled = m_vbp
let f_settled_mhz = 1e-6 / p_final
echo "f_settled_mhz = $&f_settled_mhz"
* ---- 3. four short power-downs at the corner ----
unset tw_high
let t_w = 2u + 36 * p_final
let tf[0] = 1u + t_wc
let tf[1] = tf[0] + 0.7u + t_wc
let tf[2] = tf[1] + 0.7u + t_wc
let t_end = tf[2] + 0.7u + t_w
* (vector(n) counts 0 .. n-1: times 0 make zeros)
let p = vector(2) * 0
alter @vset[pwl] = p
* stop: 10 ns pulses at TF(1) .. TF(3)
let p = vector(26) * 0
let k = 0
while k lt 3
  let j = 2 + 8 * k
  let p[j] = tf[k]
  let p[j + 1] = 0
  let p[j + 2] = tf[k] + 0.1n
  let p[j + 3] = vh
  let p[j + 4] = tf[k] + 10n
  let p[j + 5] = vh
  let p[j + 6] = tf[k] + 10.1n
  let p[j + 7] = 0
  let k = k + 1
end
alter @vstop[pwl] = p
* arm 1 from t = 0 to 1 us; arm k + 1 from 20 ns after TF(k) (the stop pulse over) to TF(k) + 0.7 us
let pa = vector(8)
let pa[0] = 0
let pa[1] = vh
let pa[2] = 1u
let pa[3] = vh
let pa[4] = 1.0001u
let pa[5] = 0
let pa[6] = 2u
let pa[7] = 0
alter @varm1[pwl] = pa
let pa = vector(10)
let pa[0] = 0
let pa[1] = 0
let pa[2] = tf[0] + 20n
let pa[3] = 0
let pa[4] = tf[0] + 20.1n
let pa[5] = vh
let pa[6] = tf[0] + 0.7u
let pa[7] = vh
let pa[8] = tf[0] + 0.7001u
let pa[9] = 0
alter @varm2[pwl] = pa
let pa[2] = tf[1] + 20n
let pa[4] = tf[1] + 20.1n
let pa[6] = tf[1] + 0.7u
let pa[8] = tf[1] + 0.7001u
alter @varm3[pwl] = pa
let pa[2] = tf[2] + 20n
let pa[4] = tf[2] + 20.1n
let pa[6] = tf[2] + 0.7u
let pa[8] = tf[2] + 0.7001u
alter @varm4[pwl] = pa
tran 1n $&t_end
* ---- each short power-down: the hold as run, the window, bias_ok's return ----
let bok_up = v(xdut.bias_ok) + 1
let vth_up = vth + 1
let tstart = vector(5)
let tstart[0] = 0
let tstart[1] = tf[0]
let tstart[2] = tf[1]
let tstart[3] = tf[2]
let tstart[4] = t_end
let k = 0
while k lt 4
  let ta = tstart[k]
  let tnext = tstart[k + 1]
  meas tran m_pdr when v(xdut.pd)=$&vth rise=1 from=$&ta
  meas tran m_enr when v(en)=$&vth rise=1 from=$&ta
  if k eq 0
    if m_pdr gt 1u
      echo "rewake: error: the qualifier did not park the blocks within 1 us"
      quit 1
    end
  end
  let hold_ns = (m_enr - m_pdr) * 1e9
  let want_ns = holds[k] * 1e9
  if abs(hold_ns - want_ns) gt 2
    echo "rewake: error: hold $&k ran $&hold_ns ns, not $&want_ns ns"
    quit 1
  end
  let win = tnext - m_enr
  if win lt t_wc
    echo "rewake: error: the window after hold $&k is shorter than 5.5 us"
    quit 1
  end
  * bias_ok: 0 where it never fell, 99 where it did not rise again within the window; read
  * 1 V up, so that a flat low level is not a measure of exactly 0
  let bok_us = 0
  meas tran m_bmin min bok_up from=$&m_pdr to=$&tnext
  if m_bmin lt vth_up
    let bok_us = 99
    meas tran m_bdn when bok_up=$&vth_up fall=1 from=$&m_pdr
    meas tran m_bmax max bok_up from=$&m_bdn to=$&tnext
    if m_bmax gt vth_up
      meas tran m_bok when bok_up=$&vth_up rise=1 from=$&m_bdn
      let bok_us = (m_bok - m_enr) * 1e6
    end
  end
  let hold_v[k] = hold_ns
  let bok_v[k] = bok_us
  let k = k + 1
end
let h1 = hold_v[0]
let h2 = hold_v[1]
let h3 = hold_v[2]
let h4 = hold_v[3]
let b1 = bok_v[0]
let b2 = bok_v[1]
let b3 = bok_v[2]
let b4 = bok_v[3]
echo "hold1_ns = $&h1"
echo "hold2_ns = $&h2"
echo "hold3_ns = $&h3"
echo "hold4_ns = $&h4"
echo "bok1_us = $&b1"
echo "bok2_us = $&b2"
echo "bok3_us = $&b3"
echo "bok4_us = $&b4"
* ---- waveforms and the settled reference for benches/macro_post.py ----
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(clk_out) v(clk_ok) v(en) v(xdut.filt) v(xdut.xan.vbpf) v(xdut.vbp)
* for a designer reading a failed run: the qualifier's side
wrdata rewake_debug.txt v(xdut.clk_ring) v(xdut.gate_en) v(xdut.pd) v(xdut.bias_ok)
let p_final_ns = p_final * 1e9
echo "vhigh = $&vh" > macro_info.txt
echo "final_period_ns = $&p_final_ns" >> macro_info.txt
echo "vbp_settled = $&vbp_settled" >> macro_info.txt
.endc
.end
