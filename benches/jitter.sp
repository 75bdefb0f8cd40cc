jitter: period jitter of the ring at the 8 MHz code, an estimate from .noise
* Rows jitter and jitter_stretch (jitter.period_jitter_ps), at each corner's process, supply and
* temperature. ngspice has no periodic noise analysis and its devices are silent in transient,
* so this is an estimate from .noise (design review R1, C1; architecture "Jitter budget").
* The deck measures; benches/jitter_post.py does the arithmetic and prints the terms apart, in ps:
* stage, bias white, bias flicker, starve flicker, restorer (and their root-sum-square).
* 1. The 8 MHz code is found at 27 C and 1.8 V (trim_windows.ctl, search mode); the ring then runs
*    at the corner's supply and temperature in one transient from the operating point (power-down
*    released from t = 0, bias_ok steered high, a 5 ns kick), with the filter's bypass closed
*    (filt = 0: the windows' DC is the filter-in DC):
*      base window                      1.0-2.0 us   period P, transition shares
*      a small current into the starve  2.4-3.4 us   (on from 2.0 us to 3.4 us)
*        PMOS gate line gp
*      a small current into vbn         3.8-4.8 us   (on from 3.4 us to 4.8 us)
*      base window again                5.2-6.2 us   (the base under the nudges is interpolated)
*    Each nudge moves its node by 1-3 mV; the period's relative change over the node's change is
*    the period sensitivity (1/V) to that line, solved for both lines at once since a nudge of gp
*    also moves vbn through the vbn leg. A transition's share of the period is the period's
*    relative change for a relative change of the current that drives it: share = s / (gm/I),
*    with gm/I of the side's starve devices taken on the side's diode, which carries the mirror
*    current at the same gate voltage (vbp's PMOS diode; vbn's NMOS diode, which the vbn leg feeds
*    with a copy of it), from its DC shift for the same small current in an operating point of the
*    opened loop (in the running ring the nodes' mean also carries the ring's frequency-dependent
*    kickback, so the nudges' voltages serve the sensitivities, not gm). The rising ramps (PMOS starve side) set nearly all of the period: with each
*    node's PMOS gate capacitor on near the bottom, a falling node waits for the rising one before
*    it. Crossings of the node waveforms can't give the shares: their tiling of the period moves
*    from 4 % rising to 73 % as the thresholds go from 50 % to 5 % of the swing (tt, schematic).
*    Measured (schematic, filter in): falling share -0.003 at tt, 0.03 at ss_cold, 0.08 at
*    ss_cold_hi; a negative share (a stronger NMOS side starts the next rise lower) weighs nothing
*    in the stage term.
* 2. Stage (white): the loop is opened, ring_in is held at a rail and ring_out at mid-rail by a
*    bench source, whose current is the last stage's PMOS side (ring_in low) or NMOS side (ring_in
*    high); .noise of that current at f_osc with the starve gate line and vbn held by 1 F (through
*    noiseless wires), so that the bias lines' noise, which is the bias term, is not counted again.
*    sigma_t^2 = S_i t / (2 I^2) over the time t that each side's current sets (its share of P).
*    A transient with seeded noise currents on every starve device (benches/jitter_tran.sp, make
*    jitter-xcheck) checks the stage and restorer terms: doc/jitter_crosscheck.md (tt: the
*    transient 1.04 times the estimate, 3 % statistical). A hand transient with the NMOS side's
*    noise alone gave 21 ps (tt, before the filter), which the near-zero falling share does not
*    carry: the noise the falling node keeps where the next rise starts.
* 3. Starve flicker: the same held-bias current's flicker (every 1overf generator), integrated from
*    1 kHz to f_osc/2, modulates each stage's own ramps; the five stages are independent.
* 4. Restorer: its starved first stage makes clk_ring's rising edge; with ring_out held low and its
*    inner node held at mid-rail by a bench source, .noise of that source's current at f_osc (gp
*    and vbn held: its starve devices take them too), over the inner node's ramp (from the transient: inner leaving its low rail to the next
*    inverter's output crossing mid-rail), twice a period (both edges of a period are independent).
* 5. Bias lines: .noise of v(gp), v(vbn) and v(gp) - v(vbn) from 1 kHz (one 1 ms listen window) to
*    f_osc/2, each with every generator's contribution, with the filter in (filt = 1); the
*    sensitivity-weighted sum s_p v(gp) + s_n v(vbn) is formed from them per generator, and split
*    into white and flicker (1overf) generators. The kit's res_high_po has no flicker model (its
*    1overf generators are zero): the poly resistors' flicker is missing from the bias term, and the
*    post prints res_high_po_flicker_modelled = 0 so.
* The starve PMOS gate line is one name, set on the line "Vgp gp ..." below: xan.vbpf, the rev 3
* filter's node that the five starve PMOS gates and the vbn leg's PMOS take (vbp before the filter,
* when they sat on the diode's node); the restorer's starved stage takes it too.
* Bench elements in the opened loop are noiseless resistors (noisy=0): 1 mohm is a wire, 1 Tohm an
* open. The deck writes jitter_terms.txt, jitter_wave.txt and jitter_noise_*.txt in its run folder.
.include ../ip/bugosc.spice
Vsupa vdda 0 {vdd}
* power-down released from t = 0: each transient starts from the bias's operating point with its
* code on the pins (bias_ok steered high: the start-up precharge off, as in a settled run), and a
* 5 ns current pulse into the ring starts it from its metastable point
Vpd pd_s 0 0
.nodeset v(bias_ok)={vdd}
Rpd pd_s pd 50
.include trim_pins.inc
Vam vbp idac 0
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for the frequency windows and nudges, open (vdd: the
* filter in) for the noise
Vfilt filt 0 0
.include clk_ring_load.inc
Ikick 0 ring_out pulse(0 20u 1n 1n 1n 5n 1)
* ---- the starve PMOS gate line, named here alone (the filtered node; vbp before the filter) ----
Vgp gp xan.vbpf 0
* nudges (set in .control after the search): small currents into gp and vbn
Inudp 0 gp pwl(0 0)
Inudn 0 vbn pwl(0 0)
* the diodes' gm/I: the same small current into vbp, then vbn, in an operating point
Igmp 0 vbp dc 0
Igmn 0 vbn dc 0
* bias lines held for the stage's own noise: 1 F each through a wire (1 Tohm while running)
Chp hp 0 1
Rhp hp gp 1e12 noisy=0
Chn hn 0 1
Rhn hn vbn 1e12 noisy=0
* loop: closed by a wire while running, opened for the noise
Rloop ring_out ring_in 1m noisy=0
* stage drive and mid-rail force, open while the ring runs
Vdrive drv 0 0
Rdrive drv ring_in 1e12 noisy=0
Vforce frc 0 {vdd/2}
Rforce frc ring_out 1e12 noisy=0
Fcopy 0 isense Vforce 1
Rsense isense 0 1 noisy=0
* the restorer's inner node forced to mid-rail for its own noise, open while running
Vfin fin 0 {vdd/2}
Rfin fin xan.xrest.inner 1e12 noisy=0
Fcopyr 0 isenser Vfin 1
Rsenser isenser 0 1 noisy=0
* .noise needs an input source; this one drives only a noiseless resistor
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0
.control
set num_threads=1
* results that outlive their analysis live in the constants plot: made here, before any run
let code_8mhz = -1
let f_noise = 0
let f_half = 0
let p_uw = 0
let i_rise = 0
let i_fall = 0
let i_rest = 0
let i_mir = 0
let v0p = 0
let v0n = 0
let dv_dcp = 0
let dv_dcn = 0
let i_nudge = 60n
let t_b0a = 1.0u
let t_b0b = 2.0u
let t_pon = 2.0u
let t_pa = 2.4u
let t_pb = 3.4u
let t_non = 3.4u
let t_na = 3.8u
let t_nb = 4.8u
let t_b1a = 5.2u
let t_b1b = 6.2u
save v(clk_ring) v(bias_ok) i(vsupa) v(gp) v(vbp) v(vbn) v(xan.xrest.inner) v(xan.xrest.mid)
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
* ---- the ring at the corner's supply and temperature: base windows and the two nudges ----
alter @vsupa[dc] = v_corner
option temp=$t_corner
* each nudge: on for its window and the settling before it, 10 ns edges
let pwp = vector(12)
let pwp[0] = 0
let pwp[1] = 0
let pwp[2] = t_pon
let pwp[3] = 0
let pwp[4] = t_pon + 10n
let pwp[5] = i_nudge
let pwp[6] = t_non
let pwp[7] = i_nudge
let pwp[8] = t_non + 10n
let pwp[9] = 0
let pwp[10] = t_b1b + 1u
let pwp[11] = 0
alter @inudp[pwl] = pwp
let pwn = vector(12)
let pwn[0] = 0
let pwn[1] = 0
let pwn[2] = t_non
let pwn[3] = 0
let pwn[4] = t_non + 10n
let pwn[5] = i_nudge
let pwn[6] = t_nb
let pwn[7] = i_nudge
let pwn[8] = t_nb + 10n
let pwn[9] = 0
let pwn[10] = t_b1b + 1u
let pwn[11] = 0
alter @inudn[pwl] = pwn
tran 1n $&t_b1b
* bias_ok must stay high through the run (no precharge)
let m_bok = 0
meas tran m_bok min v(bias_ok) from=$&t_b0a to=$&t_b1b
if m_bok lt v_corner / 2
  echo "jitter: error: bias_ok fell to $&m_bok V in the running ring"
  quit 1
end
* the spot frequency of the noise runs, from the base window's first and last rising edges
let m_r1 = -1
let m_r2 = -1
let th = v_corner / 2
meas tran m_r1 when v(clk_ring)=$&th rise=1 from=$&t_b0a to=$&t_b0b
meas tran m_r2 when v(clk_ring)=$&th rise=2 from=$&t_b0a to=$&t_b0b
if m_r2 lt 0
  echo "jitter: error: no two clock edges in the base window"
  quit 1
end
let f_noise = 1 / (m_r2 - m_r1)
let f_half = f_noise / 2
meas tran m_i avg i(vsupa) from=$&t_b0a to=$&t_b0b
let p_uw = -m_i * v_corner * 1e6
echo "ring_power_uw = $&p_uw"
set wr_singlescale
set wr_vecnames
wrdata jitter_wave.txt v(clk_ring) v(gp) v(vbp) v(vbn) v(xan.xrest.inner) v(xan.xrest.mid)
* ---- open the loop; small analyses from here: save everything ----
save all
alter @vfilt[dc] = v_corner
alter @rloop[resistance] = 1e12
alter @rdrive[resistance] = 1m
alter @rforce[resistance] = 1m
alter @vforce[dc] = v_corner / 2
alter @vfin[dc] = v_corner / 2
alter @rhp[resistance] = 1m
alter @rhn[resistance] = 1m
* rising: ring_in low, so the last stage's PMOS side charges ring_out
alter @vdrive[dc] = 0
op
let v0p = v(vbp)
let v0n = v(vbn)
alter @igmp[dc] = i_nudge
op
let dv_dcp = v(vbp) - v0p
alter @igmp[dc] = 0
alter @igmn[dc] = i_nudge
op
let dv_dcn = v(vbn) - v0n
alter @igmn[dc] = 0
op
let i_rise = i(vforce)
let i_mir = i(vam)
noise v(isense) vnin lin 1 $&f_noise $&f_noise 1
print all > jitter_noise_rise_spot.txt
noise v(isense) vnin dec 10 1k $&f_half 1
print all > jitter_noise_rise_band.txt
* falling: ring_in high, so the NMOS side discharges ring_out
alter @vdrive[dc] = v_corner
op
let i_fall = -i(vforce)
noise v(isense) vnin lin 1 $&f_noise $&f_noise 1
print all > jitter_noise_fall_spot.txt
noise v(isense) vnin dec 10 1k $&f_half 1
print all > jitter_noise_fall_band.txt
* restorer: ring_out low, so its starved stage's PMOS side charges the inner node
alter @vforce[dc] = 0
alter @rfin[resistance] = 1m
op
let i_rest = i(vfin)
noise v(isenser) vnin lin 1 $&f_noise $&f_noise 1
print all > jitter_noise_rest_spot.txt
* ---- bias lines, free: the ring's last stage as for the rising case ----
alter @rfin[resistance] = 1e12
alter @rhp[resistance] = 1e12
alter @rhn[resistance] = 1e12
alter @vforce[dc] = v_corner / 2
alter @vdrive[dc] = 0
op
noise v(gp) vnin dec 10 1k $&f_half 1
print all > jitter_noise_bias_p.txt
noise v(vbn) vnin dec 10 1k $&f_half 1
print all > jitter_noise_bias_n.txt
noise v(gp,vbn) vnin dec 10 1k $&f_half 1
print all > jitter_noise_bias_d.txt
* ---- terms for benches/jitter_post.py (SI units) ----
echo "vdd = $&v_corner" > jitter_terms.txt
echo "i_mir = $&i_mir" >> jitter_terms.txt
echo "i_rise = $&i_rise" >> jitter_terms.txt
echo "i_fall = $&i_fall" >> jitter_terms.txt
echo "i_rest = $&i_rest" >> jitter_terms.txt
echo "i_nudge_p = $&i_nudge" >> jitter_terms.txt
echo "i_nudge_n = $&i_nudge" >> jitter_terms.txt
echo "f_noise = $&f_noise" >> jitter_terms.txt
echo "dv_dc_p = $&dv_dcp" >> jitter_terms.txt
echo "dv_dc_n = $&dv_dcn" >> jitter_terms.txt
echo "t_base0_a = $&t_b0a" >> jitter_terms.txt
echo "t_base0_b = $&t_b0b" >> jitter_terms.txt
echo "t_nudge_p_a = $&t_pa" >> jitter_terms.txt
echo "t_nudge_p_b = $&t_pb" >> jitter_terms.txt
echo "t_nudge_n_a = $&t_na" >> jitter_terms.txt
echo "t_nudge_n_b = $&t_nb" >> jitter_terms.txt
echo "t_base1_a = $&t_b1a" >> jitter_terms.txt
echo "t_base1_b = $&t_b1b" >> jitter_terms.txt
let i_mir_ua = i_mir * 1e6
let i_rise_ua = i_rise * 1e6
let i_fall_ua = i_fall * 1e6
let i_rest_ua = i_rest * 1e6
echo "i_mir_ua = $&i_mir_ua"
echo "i_rise_ua = $&i_rise_ua"
echo "i_fall_ua = $&i_fall_ua"
echo "i_restorer_ua = $&i_rest_ua"
.endc
.end
