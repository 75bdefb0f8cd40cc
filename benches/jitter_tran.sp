jitter_tran: transient cross-check of the jitter estimate, tt, seeded noise currents
* Design review C1: the jitter bench (benches/jitter.sp) is an estimate from .noise; this deck
* runs the ring itself with seeded noise currents and measures its period jitter over 500 periods
* or more. Not a CI bench (20 CPU-minutes at tt on this shared machine, about 105,000 time points): `make jitter-xcheck` runs it through
* benches/jitter_xcheck.py, which writes the models header, runs the jitter bench at tt beside it
* for the estimate, and writes doc/jitter_crosscheck.md.
* 1. The 8 MHz code is found at 27 C and 1.8 V (trim_windows.ctl, search mode): tt's own point.
* 2. With the loop opened and the bias lines held (as in the jitter bench), .noise at f_osc of the
*    current of each starve side: the ring's last stage rising (PMOS side) and falling (NMOS side),
*    the restorer's starved stage rising and falling (its inner node forced to mid-rail).
* 3. Each starve device of the five stages and of the restorer gets a noise current in parallel
*    with its channel (a VCCS from its drain node to its rail), driven by its own unit gaussian
*    sequence: a value every ts = 2 ns from a fixed seed, read by an XSPICE filesource, linear
*    between values (jitter_tran_u1.txt .. u12.txt in the run folder: benches/jitter_xcheck.py
*    writes them), of rms k sqrt(S / (2 ts)): a sequence of variance sigma^2 so interpolated has
*    the one-sided low-frequency density 2 sigma^2 ts. A filesource sets no breakpoints: trrandom
*    does (a new value every ts), and the simulator's step restarts there cost CPU (ts = 2 ns:
*    12.8 CPU-min at tt) and scattered the periods by about 165 ps with every gain at zero (4 ns
*    hold, 1 ns steps; with 2 ns steps the ring also ran 0.25 % fast). k = 10 lifts the jitter
*    far above the simulator's own period scatter, which a first, short run at zero gain
*    measures (40 periods; the driver takes it out in root-sum-square); the measured rms is
*    divided by k. The sources are stationary, at the density of the device in saturation.
* 4. The ring runs closed from the operating point (power-down released, bias_ok steered high, a
*    5 ns kick), the noise from 0.2 us; the edges after 1 us are measured: clk_ring's rising edges
*    (the estimate's stage and restorer terms) and ring_out's falling edges (the ring alone).
* Not in the transient: the bias lines' noise and all flicker (the estimate's bias and starve
* flicker terms), since a transient can hold neither a 1 ms listen window nor seeded 1/f noise.
* The deck writes jitter_tran_terms.txt, jitter_tran_floor.txt and jitter_tran_wave.txt in its
* run folder.
* Models and blocks: jitter_tran_models.inc in the run folder (the kit's tt corner, the kit clock
* gate's netlist and the blocks' netlists; benches/jitter_xcheck.py writes it); .spiceinit as
* signoff's (ngbehavior=hsa).
.include jitter_tran_models.inc
.temp 27
.param vdd=1.8
.include ../ip/bugosc.spice
Vsupa vdda 0 {vdd}
* power-down released from t = 0, bias_ok steered high, a 5 ns kick (as the frequency benches)
Vpd pd_s 0 0
.nodeset v(bias_ok)={vdd}
Rpd pd_s pd 50
.include trim_pins.inc
Vam vbp idac 0
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for the windows and the noisy run
Vfilt filt 0 0
.include clk_ring_load.inc
Ikick 0 ring_out pulse(0 20u 1n 1n 1n 5n 1)
* ---- the starve PMOS gate line, named here alone (the filtered node; vbp before the filter) ----
Vgp gp xan.vbpf 0
* bias lines held for the densities: 1 F each through a wire (1 Tohm while running)
Chp hp 0 1
Rhp hp gp 1e12 noisy=0
Chn hn 0 1
Rhn hn vbn 1e12 noisy=0
Rloop ring_out ring_in 1m noisy=0
Vdrive drv 0 0
Rdrive drv ring_in 1e12 noisy=0
Vforce frc 0 {vdd/2}
Rforce frc ring_out 1e12 noisy=0
Fcopy 0 isense Vforce 1
Rsense isense 0 1 noisy=0
Vfin fin 0 {vdd/2}
Rfin fin xan.xrest.inner 1e12 noisy=0
Fcopyr 0 isenser Vfin 1
Rsenser isenser 0 1 noisy=0
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0
* ---- seeded noise: one unit gaussian sequence a starve device, a value every 2 ns, linear
* between them (XSPICE filesource), 0 up to 0.2 us; the files are in the run folder ----
Au1 %vd([u1 0]) noise_u1
Au2 %vd([u2 0]) noise_u2
Au3 %vd([u3 0]) noise_u3
Au4 %vd([u4 0]) noise_u4
Au5 %vd([u5 0]) noise_u5
Au6 %vd([u6 0]) noise_u6
Au7 %vd([u7 0]) noise_u7
Au8 %vd([u8 0]) noise_u8
Au9 %vd([u9 0]) noise_u9
Au10 %vd([u10 0]) noise_u10
Au11 %vd([u11 0]) noise_u11
Au12 %vd([u12 0]) noise_u12
.model noise_u1 filesource(file="jitter_tran_u1.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u2 filesource(file="jitter_tran_u2.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u3 filesource(file="jitter_tran_u3.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u4 filesource(file="jitter_tran_u4.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u5 filesource(file="jitter_tran_u5.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u6 filesource(file="jitter_tran_u6.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u7 filesource(file="jitter_tran_u7.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u8 filesource(file="jitter_tran_u8.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u9 filesource(file="jitter_tran_u9.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u10 filesource(file="jitter_tran_u10.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u11 filesource(file="jitter_tran_u11.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_u12 filesource(file="jitter_tran_u12.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
* PMOS starve devices of the five stages (drain ps1..ps5) and the restorer's (psa), to vdda
Gp1 vdda xan.xcore.ps1 u1 0 0
Gp2 vdda xan.xcore.ps2 u2 0 0
Gp3 vdda xan.xcore.ps3 u3 0 0
Gp4 vdda xan.xcore.ps4 u4 0 0
Gp5 vdda xan.xcore.ps5 u5 0 0
Gpa vdda xan.xrest.psa u11 0 0
* NMOS starve devices (drain ns1..ns5, nsa), to ground
Gn1 xan.xcore.ns1 0 u6 0 0
Gn2 xan.xcore.ns2 0 u7 0 0
Gn3 xan.xcore.ns3 0 u8 0 0
Gn4 xan.xcore.ns4 0 u9 0 0
Gn5 xan.xcore.ns5 0 u10 0 0
Gna xan.xrest.nsa 0 u12 0 0
.control
set num_threads=1
let k_noise = 10
let t_hold = 2n
let t_meas = 1u
let n_periods = 505
let n_floor = 40
let t_files = 79u
let code_8mhz = -1
let f_run = 0
let t_stop = 0
let s_rise = 0
let s_fall = 0
let s_resta = 0
let s_restb = 0
let i_rise = 0
let i_fall = 0
let g_p = 0
let g_n = 0
let g_pa = 0
let g_na = 0
save v(clk_ring) v(bias_ok)
set tw_clk = clk_ring
let tw_run = 1u
set tw_high = bias_ok
let tw_meas = 1u
let tw_vhi = 1.8
let tw_vset = 1.8
let tw_search = 1
.endc
.include trim_windows.ctl
.control
let code_8mhz = code8
let f_run = f8_mhz * 1e6
echo "code_8mhz = $&code_8mhz"
* ---- densities at f_osc, loop opened, bias lines held (as in the jitter bench) ----
save all
alter @rloop[resistance] = 1e12
alter @rdrive[resistance] = 1m
alter @rforce[resistance] = 1m
alter @rhp[resistance] = 1m
alter @rhn[resistance] = 1m
alter @vdrive[dc] = 0
op
let i_rise = i(vforce)
noise v(isense) vnin lin 1 $&f_run $&f_run
let s_rise = onoise_spectrum^2
alter @vdrive[dc] = 1.8
op
let i_fall = -i(vforce)
noise v(isense) vnin lin 1 $&f_run $&f_run
let s_fall = onoise_spectrum^2
* the restorer: ring_out low (inner rising, PMOS side), then high (NMOS side)
alter @rfin[resistance] = 1m
alter @vforce[dc] = 0
op
noise v(isenser) vnin lin 1 $&f_run $&f_run
let s_resta = onoise_spectrum^2
alter @vforce[dc] = 1.8
op
noise v(isenser) vnin lin 1 $&f_run $&f_run
let s_restb = onoise_spectrum^2
if (s_rise le 0) or (s_fall le 0) or (s_resta le 0) or (s_restb le 0)
  echo "jitter_tran: error: a density at f_osc was not measured"
  quit 1
end
* ---- the running ring with the noise on ----
alter @rfin[resistance] = 1e12
alter @rforce[resistance] = 1e12
alter @rdrive[resistance] = 1e12
alter @rloop[resistance] = 1m
alter @rhp[resistance] = 1e12
alter @rhn[resistance] = 1e12
alter @vforce[dc] = 0.9
alter @vdrive[dc] = 0
let g_p = k_noise * sqrt(s_rise / (2 * t_hold))
let g_n = k_noise * sqrt(s_fall / (2 * t_hold))
let g_pa = k_noise * sqrt(s_resta / (2 * t_hold))
let g_na = k_noise * sqrt(s_restb / (2 * t_hold))
let t_stop = t_meas + (n_periods + 2) / f_run
if t_stop gt t_files
  echo "jitter_tran: error: the run needs $&t_stop s of noise, the files hold $&t_files s"
  quit 1
end
let t_floor = t_meas + (n_floor + 2) / f_run
save v(clk_ring) v(ring_out)
* the simulator's own scatter: the same run with every gain at zero
tran 1n $&t_floor
set wr_singlescale
set wr_vecnames
wrdata jitter_tran_floor.txt v(clk_ring) v(ring_out)
alter @gp1[gain] = g_p
alter @gp2[gain] = g_p
alter @gp3[gain] = g_p
alter @gp4[gain] = g_p
alter @gp5[gain] = g_p
alter @gn1[gain] = g_n
alter @gn2[gain] = g_n
alter @gn3[gain] = g_n
alter @gn4[gain] = g_n
alter @gn5[gain] = g_n
alter @gpa[gain] = g_pa
alter @gna[gain] = g_na
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata jitter_tran_wave.txt v(clk_ring) v(ring_out)
echo "vdd = 1.8" > jitter_tran_terms.txt
echo "code_8mhz = $&code_8mhz" >> jitter_tran_terms.txt
echo "f_search = $&f_run" >> jitter_tran_terms.txt
echo "k_noise = $&k_noise" >> jitter_tran_terms.txt
echo "t_hold = $&t_hold" >> jitter_tran_terms.txt
echo "t_meas = $&t_meas" >> jitter_tran_terms.txt
echo "s_rise = $&s_rise" >> jitter_tran_terms.txt
echo "s_fall = $&s_fall" >> jitter_tran_terms.txt
echo "s_rest_rise = $&s_resta" >> jitter_tran_terms.txt
echo "s_rest_fall = $&s_restb" >> jitter_tran_terms.txt
echo "i_rise = $&i_rise" >> jitter_tran_terms.txt
echo "i_fall = $&i_fall" >> jitter_tran_terms.txt
echo "g_p = $&g_p" >> jitter_tran_terms.txt
echo "g_n = $&g_n" >> jitter_tran_terms.txt
.endc
.end
