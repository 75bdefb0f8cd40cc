jitter: period jitter of the ring at the 8 MHz code, an estimate from .noise
* Rows jitter and jitter_stretch (jitter.period_jitter_ps), at each corner's process, supply and
* temperature. ngspice has no periodic noise analysis and its devices are silent in transient,
* so this is an estimate from .noise of one stage and of the bias lines (design review R1, R5):
* 1. The 8 MHz code is found at 27 C and 1.8 V with the loop closed (trim_windows.ctl), then the
*    ring runs at the corner's supply and temperature to give f_osc.
* 2. Stage: the loop is opened, ring_in is held at a rail so that the last stage's input sits at
*    a rail, and ring_out is held at mid-rail by a bench source: that source takes the stage's
*    current while its output rises (ring_in low: PMOS side) or falls (ring_in high: NMOS side),
*    and .noise of that current at f_osc gives S_i (the white density the node integrates over
*    one transition). benches/jitter_post.py takes sigma_t^2 = S_i t_d / (2 I_s^2) for each of
*    the ten transitions of a period.
* 3. Bias lines: .noise of a0 v(vbp) - a1 v(vbn), with a0 and a1 half the starve devices' gm/I
*    (the diodes' gm from the small-signal impedance of each bias node at 1 kHz, over the mirror
*    current), is the relative period change dP/P that the reference, mirror, diodes and decaps
*    put into every stage at once; integrated from 1 kHz (one 1 ms listen window) to f_osc/2.
* Bench elements in the opened loop are noiseless resistors (noisy=0): 1 mohm is a wire,
* 1 Tohm an open. Also printed: the currents, densities and the bias term split at 100 kHz.
.include ../ip/bugosc.spice
Vsupa vdda 0 {vdd}
Vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rpd pd_s pd 50
.include trim_pins.inc
Vam vbp idac 0
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
.include clk_ring_load.inc
* loop: closed by a wire for the search, opened for the noise runs
Rloop ring_out ring_in 1m noisy=0
* stage drive and mid-rail force, open while the ring runs
Vdrive drv 0 0
Rdrive drv ring_in 1e12 noisy=0
Vforce frc 0 {vdd/2}
Rforce frc ring_out 1e12 noisy=0
* readout: the forced current copied into 1 ohm, noiseless
Fcopy 0 isense Vforce 1
Rsense isense 0 1 noisy=0
* bias-line weighting: v(xc) = a0 v(vbp) + a1 v(vbn) (gains set in .control)
Ep xc xm vbp 0 1
En xm 0 vbn 0 1
Rxc xc 0 1e9 noisy=0
* small-signal probes of the bias nodes (0 A at DC)
Iinjp 0 vbp dc 0 ac 0
Iinjn 0 vbn dc 0 ac 0
* .noise needs an input source; this one drives only a noiseless resistor
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0
.control
set num_threads=1
* results that outlive their analysis live in the constants plot: made here, before any run
let code_8mhz = -1
let f_osc = 0
let p_uw = 0
let i_rise = 0
let i_fall = 0
let s_rise = 0
let s_fall = 0
let i_mir = 0
let zp = 0
let zn = 0
let a0 = 0
let a1 = 0
let f_half = 0
let bias_rel = 0
let bias_lo = 0
let bias_hi = 0
save v(clk_ring) i(vam) i(vsupa)
let v_corner = @vsupa[dc]
set t_corner = $temp
alter @vsupa[dc] = 1.8
option temp=27
set tw_clk = clk_ring
let tw_run = 3.5u
let tw_meas = 1u
let tw_vhi = 1.8
let tw_vset = v_corner
let tw_search = 1
.endc
.include trim_windows.ctl
.control
let code_8mhz = code8
echo "code_8mhz = $&code_8mhz"
* ---- the ring at the corner's supply and temperature: f_osc and the supply power ----
alter @vsupa[dc] = v_corner
option temp=$t_corner
let tw_search = 0
let tw_n = 1
let tw_codes[0] = code_8mhz
let tw_vhi = v_corner
let tw_vset = v_corner
.endc
.include trim_windows.ctl
.control
let f_osc = tw_f[0]
meas tran m_i avg i(vsupa) from=$&tw_ta to=$&tw_tb
let p_uw = -m_i * v_corner * 1e6
* ---- open the loop; power-down released (DC); small analyses from here: save everything ----
save all
let pz = vector(2)
let pz[0] = 0
let pz[1] = 0
alter @vpd[pwl] = pz
alter @rloop[resistance] = 1e12
alter @rdrive[resistance] = 1m
alter @rforce[resistance] = 1m
alter @vforce[dc] = v_corner / 2
* rising: ring_in low, so the last stage's PMOS side charges ring_out
alter @vdrive[dc] = 0
op
let i_rise = i(vforce)
noise v(isense) vnin lin 1 $&f_osc $&f_osc
let s_rise = onoise_spectrum^2
* falling: ring_in high, so the NMOS side discharges ring_out
alter @vdrive[dc] = v_corner
op
let i_fall = -i(vforce)
let i_mir = i(vam)
noise v(isense) vnin lin 1 $&f_osc $&f_osc
let s_fall = onoise_spectrum^2
* ---- bias lines: each diode's gm from its node's impedance at 1 kHz, over its current ----
alter @iinjp[acmag] = 1
ac lin 1 1k 1k
let zp = mag(v(vbp))
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 1
ac lin 1 1k 1k
let zn = mag(v(vbn))
alter @iinjn[acmag] = 0
* dP/P = -(dI_p/I_p + dI_n/I_n) / 2, with dI_p/I_p = -(gm/I)_p dv(vbp), dI_n/I_n = (gm/I)_n dv(vbn)
let a0 = 0.5 / (zp * i_mir)
let a1 = -0.5 / (zn * i_mir)
alter @ep[gain] = a0
alter @en[gain] = a1
let f_half = f_osc / 2
noise v(xc) vnin dec 20 1k $&f_half
let bias_rel = onoise_total
noise v(xc) vnin dec 20 1k 100k
let bias_lo = onoise_total
noise v(xc) vnin dec 20 100k $&f_half
let bias_hi = onoise_total
* ---- terms for benches/jitter_post.py, and the figures behind them ----
echo "f_osc = $&f_osc" > jitter_terms.txt
echo "i_rise = $&i_rise" >> jitter_terms.txt
echo "i_fall = $&i_fall" >> jitter_terms.txt
echo "s_rise = $&s_rise" >> jitter_terms.txt
echo "s_fall = $&s_fall" >> jitter_terms.txt
echo "bias_rel = $&bias_rel" >> jitter_terms.txt
let f_osc_mhz = f_osc / 1e6
let i_rise_ua = i_rise * 1e6
let i_fall_ua = i_fall * 1e6
let gm_i_p = 1 / (zp * i_mir)
let gm_i_n = 1 / (zn * i_mir)
let bias_lo_ppm = bias_lo * 1e6
let bias_hi_ppm = bias_hi * 1e6
echo "f_osc_mhz = $&f_osc_mhz"
echo "ring_power_uw = $&p_uw"
echo "i_rise_ua = $&i_rise_ua"
echo "i_fall_ua = $&i_fall_ua"
echo "gm_over_i_p = $&gm_i_p"
echo "gm_over_i_n = $&gm_i_n"
echo "bias_1k_100k_ppm = $&bias_lo_ppm"
echo "bias_100k_fhalf_ppm = $&bias_hi_ppm"
.endc
.end
