model_ring: the ring's frequency against its bias current, with supply and temperature ends
* For the real-number model (model/fit.py: X_RING_K, X_RING_ALPHA, X_RING_VCO, X_RING_TCO); run by
* the model bench (model/model_bench.py), which puts signoff's header and cells after this title.
* Circuit: bugosc_analog (ip/bugosc.spice), the ring closed, clk_ring loaded by what the macro
* hangs on it, the bias filter's bypass closed (filt = 0) as in the coverage bench's frequency
* windows; power-down released from t = 0, bias_ok steered high, a 5 ns current pulse into the
* ring to start it. The vbp diode is fed by the bench's current source Iset (standing where the
* mirror's high-impedance units stood), the mirror off: its output idac is opened from the diode
* (Rj, 1 Tohm), so its units carry nothing.
* The currents: the mirror's own span at this corner, read at 27 C and 1.8 V in two operating
* points with idac joined to the diode through the 0 V ammeter Vam (Rj a wire, Iset off; code 0,
* then code 63 on the pins): five currents spaced evenly in log from the code-0 to the code-63
* current, at 27 C and 1.8 V; then the middle one (their geometric mean, near the 8 MHz code's)
* at 1.62 and 1.98 V (27 C) and at -40 and 85 C (1.8 V). The ring's f / I bows over the span
* (3 % at tt, 6 % at ff_hot, in the model bench's runs at 27 C, 1.8 V); model/fit.py's law for
* it has three numbers, and five points leave two to show its misfit.
* Measured: each point in its own transient from the operating point with its current, as
* trim_windows.ctl measures a code: the mean frequency of clk_ring over the whole periods in a
* window of 1.0 us after 0.5 us; 1.3 us after 0.8 us at the code-0 current (the slowest to settle
* and the fewest periods: at ff_hot 0.6 us left its halves 0.36 % apart), the window in which
* the model bench's transistor run measures every code (benches/model_codes.sp); 1.0 us after
* 0.8 us at the supply and temperature ends (at 1.98 V, tt, 0.5 us left 0.35 %). A window whose
* halves differ in mean period by more than 0.3 % has not settled and stops the run with an
* error, as does a window with fewer than three whole periods.
* Writes model_ring.txt in the run folder: a header line, then 'i_a vdd_v temp_c f_hz' a point.
.include ../ip/bugosc.spice
Vsupa vdda 0 {vdd}
Vpd pd_s 0 0
.nodeset v(bias_ok)={vdd}
Rpd pd_s pd 50
.include trim_pins.inc
* the mirror's output into the vbp diode through an ammeter for the span, then opened (mirror off);
* the diode fed by the bench's current
Vam vbp am 0
Rj am idac 1m
Iset vbp 0 dc 0
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring ring clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
.include clk_ring_load.inc
Ikick 0 ring pulse(0 20u 1n 1n 1n 5n 1)
.control
set num_threads=1
setplot const
* the window of each point: settling time and measuring time (s)
let rg_runs = vector(9) * 0 + 0.5u
let rg_meass = vector(9) * 0 + 1.0u
let rg_runs[0] = 0.8u
let rg_meass[0] = 1.3u
let rg_runs[5] = 0.8u
let rg_runs[6] = 0.8u
let rg_runs[7] = 0.8u
let rg_runs[8] = 0.8u
let rg_run = 0
let rg_tb = 0
* the points run: rg_from to rg_to - 1 (the model bench runs the deck in two parts side by
* side, points 0-4 and 5-8: each point is a transient of its own)
let rg_from = 0
let rg_to = 9
let rg_i = vector(9)
compose rg_v values 1.8 1.8 1.8 1.8 1.8 1.62 1.98 1.8 1.8
* (compose would read '27 -40' as one difference)
let rg_t = vector(9) * 0 + 27
let rg_t[7] = -40
let rg_t[8] = 85
let rg_i0 = 0
let rg_i63 = 0
let rg_k = 0
let rg_p = vector(2)
let rg_th = 0
let rg_r1 = 0
let rg_r2 = 0
let rg_rn = 0
let rg_ra = 0
let rg_rb = 0
let rg_np = 0
let rg_h = 0
let rg_j = 0
let rg_f = 0
let rg_dp = 0
let rg_hmin = 0
let rg_x = 0
let rg_y = 0
save v(clk_ring) v(bias_ok) i(vam)
* ---- the mirror's span at 27 C, 1.8 V: code 0, then code 63 on the pins ----
option temp=27
alter @vsupa[dc] = 1.8
op
let rg_i0 = i(vam)
let rg_p[1] = 1.8
alter @vtrim0[pwl] = rg_p
alter @vtrim1[pwl] = rg_p
alter @vtrim2[pwl] = rg_p
alter @vtrim3[pwl] = rg_p
alter @vtrim4[pwl] = rg_p
alter @vtrim5[pwl] = rg_p
op
let rg_i63 = i(vam)
if rg_i0 lt 0.2u
  echo "model_ring: error: the mirror's code-0 current is $&rg_i0 A: the reference did not start"
  quit 1
end
let rg_p[1] = 0
alter @vtrim0[pwl] = rg_p
alter @vtrim1[pwl] = rg_p
alter @vtrim2[pwl] = rg_p
alter @vtrim3[pwl] = rg_p
alter @vtrim4[pwl] = rg_p
alter @vtrim5[pwl] = rg_p
echo "model_ring: mirror span $&rg_i0 A (code 0) to $&rg_i63 A (code 63)"
* code 0 to code 63 in four equal steps of log; then the middle one at the supply and
* temperature ends
let rg_i = vector(9) * 0 + sqrt(rg_i0 * rg_i63)
while rg_k lt 5
  let rg_i[rg_k] = rg_i0 * (rg_i63 / rg_i0) ^ (rg_k / 4)
  let rg_k = rg_k + 1
end
let rg_k = 0
* the mirror off: idac opened from the diode
alter @rj[resistance] = 1e12
echo "i_a vdd_v temp_c f_hz" > model_ring.txt
* ---- one transient a point ----
let rg_k = rg_from
while rg_k lt rg_to
  let rg_x = rg_v[rg_k]
  let rg_y = rg_t[rg_k]
  alter @vsupa[dc] = rg_x
  option temp=$&rg_y
  alter @iset[dc] = rg_i[rg_k]
  let rg_th = rg_x / 2
  let rg_run = rg_runs[rg_k]
  let rg_tb = rg_run + rg_meass[rg_k]
  tran 1n $&rg_tb
  let rg_r1 = -1
  let rg_r2 = -1
  meas tran rg_r1 when v(clk_ring)=$&rg_th rise=1 from=$&rg_run to=$&rg_tb
  meas tran rg_r2 when v(clk_ring)=$&rg_th rise=2 from=$&rg_run to=$&rg_tb
  if rg_r2 lt 0
    echo "model_ring: error: no two clock edges at point $&rg_k"
    quit 1
  end
  let rg_np = floor((rg_tb - rg_r1) / (rg_r2 - rg_r1))
  if rg_np lt 4
    echo "model_ring: error: fewer than three whole periods in the window at point $&rg_k"
    quit 1
  end
  let rg_rn = -1
  meas tran rg_rn when v(clk_ring)=$&rg_th rise=$&rg_np from=$&rg_run to=$&rg_tb
  if rg_rn lt 0
    echo "model_ring: error: edge count failed at point $&rg_k"
    quit 1
  end
  let rg_f = (rg_np - 1) / (rg_rn - rg_r1)
  * settled: the mean period of the first half of the whole periods against the second half's
  let rg_h = floor((rg_np - 1) / 2)
  let rg_ra = -1
  let rg_rb = -1
  let rg_j = 1 + rg_h
  meas tran rg_ra when v(clk_ring)=$&rg_th rise=$&rg_j from=$&rg_run to=$&rg_tb
  let rg_j = rg_np - rg_h
  meas tran rg_rb when v(clk_ring)=$&rg_th rise=$&rg_j from=$&rg_run to=$&rg_tb
  if (rg_ra lt 0) or (rg_rb lt 0)
    echo "model_ring: error: half-window edges not found at point $&rg_k"
    quit 1
  end
  let rg_dp = 100 * abs((rg_rn - rg_rb) / (rg_ra - rg_r1) - 1)
  if rg_dp gt 0.3
    echo "model_ring: error: point $&rg_k not settled: the window's halves differ by $&rg_dp %"
    quit 1
  end
  meas tran rg_hmin min v(bias_ok) from=$&rg_run to=$&rg_tb
  if rg_hmin lt rg_th
    echo "model_ring: error: bias_ok fell to $&rg_hmin V in the window at point $&rg_k"
    quit 1
  end
  let rg_x = rg_i[rg_k]
  let rg_y = rg_v[rg_k]
  let rg_j = rg_t[rg_k]
  echo "$&rg_x $&rg_y $&rg_j $&rg_f" >> model_ring.txt
  echo "model_ring: point $&rg_k i_a $&rg_x vdd_v $&rg_y temp_c $&rg_j f_hz $&rg_f settle_pct $&rg_dp"
  let rg_k = rg_k + 1
end
.endc
.end
