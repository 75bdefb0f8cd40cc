refstart: start-up of the self-biased reference, seen at the mirror's output current
* Rows ref_start_enable (refstart.enable_us <= 5) and ref_start_ramp (refstart.ramp_us <= 5), at
* each corner's process, supply and temperature.
* Circuit: bugosc_analog (reference, core, sense with its precharge, decaps, restorer) with a 0 V
* ammeter between the vbp diode and idac; the gate line starts at 0 V (power-down). The ring runs
* for the trim search and is opened for the start-up cases (its first stage's input held low),
* so the ammeter reads the mirror's current without the ring's switching ripple on vbp.
* The 8 MHz code is found first at 27 C and 1.8 V (trim_windows.ctl, search mode), then held.
* Case 1 (enable): power-down released at 100 ns through 50 ohm, 100 ps edge; enable_us is the
*   time from that edge to the last exit of i(vam) from a band of +/-2 % around its settled value
*   (the mean over the last 2 us of a 12 us run).
* Case 2 (supply ramp): vdda ramps 0 to the corner's supply in 10 us with power-down held low
*   (enable high); ramp_us is the time from the end of the ramp to the last exit from the band
*   (settled value: the mean over 20-22 us).
* Also printed: the settled currents, and the largest overshoot above the settled value in %.
* The start-up cases run with a 5 ns ceiling on the time step (the ring is open; the simulator's
* own error control still shortens the steps at every edge): at tt, code 30, enable_us and ramp_us
* were 1.9125 and 2.0236 us at a 1 ns ceiling, 1.9090 and 2.0239 at 5 ns, for a fifth of the CPU
* (hand runs of this deck).
.include ../ip/bugosc.spice
* KLU as the sparse solver: the default solver's equations, solved faster (pd at tt: 462 s
* against 577 s, side by side)
.option klu
Vsupa vdda_s 0 {vdd}
Vramp vdda vdda_s pwl(0 0)
* power-down released from t = 0 for the trim search's windows (each from the operating point
* with its code, bias_ok steered high, a 5 ns current pulse to start the ring); the start-up
* cases below set their own waveforms on Vpd and switch the pulse off
Vpd pd_s 0 pwl(0 0)
.nodeset v(bias_ok)={vdd}
Rpd pd_s pd 50
.include trim_pins.inc
Vam vbp idac 0
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
* loop: closed by a wire for the search, opened for the start-up cases
Rloop ring_out ring_in 1m
Rdrive ring_in 0 1e12
.include clk_ring_load.inc
Ikick 0 ring_out pwl(0 0 1n 0 1.1n 20u 6n 20u 6.1n 0)
.control
set num_threads=1
* results that outlive their transient live in the constants plot: made here, before any run
let enable_us = -1
let ramp_us = -1
let i_set_en = 0
let i_set_ramp = 0
let over_en_pct = 0
let code_8mhz = -1
save v(clk_ring) i(vam) v(bias_ok)
let v_corner = @vsupa[dc]
set t_corner = $temp
alter @vsupa[dc] = 1.8
option temp=27
set tw_clk = clk_ring
let tw_run = 1u
set tw_high = bias_ok
let tw_meas = 1u
let tw_vhi = 1.8
let tw_vset = v_corner
let tw_search = 1
.endc
.include trim_windows.ctl
.control
let code_8mhz = code8
echo "code_8mhz = $&code_8mhz"
alter @vsupa[dc] = v_corner
option temp=$t_corner
alter @rloop[resistance] = 1e12
alter @rdrive[resistance] = 50
* ---- case 1: from power-down, enable at 100 ns ----
* the ring's start pulse off: a zero source (vector(n) counts 0 .. n-1, so times 0)
let pz = vector(2) * 0
alter @ikick[pwl] = pz
let pe = vector(6)
let pe[0] = 0
let pe[1] = v_corner
let pe[2] = 100n
let pe[3] = v_corner
let pe[4] = 100.1n
let pe[5] = 0
alter @vpd[pwl] = pe
tran 5n 12u
meas tran m_set avg i(vam) from=10u to=12u
let i_set_en = m_set
let dev = abs(i(vam) / m_set - 1)
meas tran m_t when dev=0.02 cross=last
let enable_us = (m_t - 100n) * 1e6
meas tran m_max max i(vam) from=100n to=12u
let over_en_pct = 100 * (m_max / m_set - 1)
* ---- case 2: supply ramp 0 to the corner's supply in 10 us, enable high throughout ----
alter @vsupa[dc] = 0
let rp = vector(4)
let rp[0] = 0
let rp[1] = 0
let rp[2] = 10u
let rp[3] = v_corner
alter @vramp[pwl] = rp
let pp = vector(2)
let pp[0] = 0
let pp[1] = 0
alter @vpd[pwl] = pp
tran 5n 22u
meas tran m_set avg i(vam) from=20u to=22u
let i_set_ramp = m_set
let dev = abs(i(vam) / m_set - 1)
meas tran m_t when dev=0.02 cross=last
let ramp_us = (m_t - 10u) * 1e6
* inside the band already when the ramp ends: zero time to settle
if ramp_us lt 0
  let ramp_us = 0
end
let i_set_en_ua = i_set_en * 1e6
let i_set_ramp_ua = i_set_ramp * 1e6
echo "enable_us = $&enable_us"
echo "ramp_us = $&ramp_us"
echo "i_settled_ua = $&i_set_en_ua"
echo "i_settled_ramp_ua = $&i_set_ramp_ua"
echo "overshoot_pct = $&over_en_pct"
.endc
.end
