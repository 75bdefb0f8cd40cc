drift: frequency over supply and temperature with the 8 MHz code held
* Row drift (drift.drift_pct <= 40) at each process corner with its resistor and capacitor corner.
* The 8 MHz code is found at 27 C and 1.8 V (trim_windows.ctl, search mode); then the four
* corners of the box 1.62-1.98 V by -40-85 C run with that code, each in its own transient from
* the operating point, the frequency taken over whole periods after 1 us (trim_windows.ctl, list
* mode).
* drift_pct is the largest deviation from 8.00 MHz over the box and the 27 C, 1.8 V point.
* Also printed (design review R2): f, the mirror current i(vam) and f/i at each box corner.
* Circuit: bugosc_analog with a 0 V ammeter between the vbp diode and idac, loop closed, clk_ring
* loaded as in the macro; sources through 50 ohm with 100 ps edges.
.include ../ip/bugosc.spice
* KLU as the sparse solver: the default solver's equations, solved faster (pd at tt: 462 s
* against 577 s, side by side)
.option klu
Vsupa vdda 0 {vdd}
* power-down released from t = 0: each window starts from the bias's operating point with its
* code on the pins (bias_ok steered high: the start-up precharge off, as in a settled run), and a
* 5 ns current pulse into the ring starts it from its metastable point
Vpd pd_s 0 0
.nodeset v(bias_ok)={vdd}
Rpd pd_s pd 50
.include trim_pins.inc
Vam vbp idac 0
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring ring clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
.include clk_ring_load.inc
Ikick 0 ring pulse(0 20u 1n 1n 1n 5n 1)
.control
set num_threads=1
* results that outlive their transient live in the constants plot: made here, before any run
let code_8mhz = -1
let f_nom = 0
let dev_nom = 0
let f_lo_cold = 0
let f_lo_hot = 0
let f_hi_cold = 0
let f_hi_hot = 0
let i_lo_cold = 0
let i_lo_hot = 0
let i_hi_cold = 0
let i_hi_hot = 0
let fi_lo_cold = 0
let fi_lo_hot = 0
let fi_hi_cold = 0
let fi_hi_hot = 0
let dev_lo_cold = 0
let dev_lo_hot = 0
let dev_hi_cold = 0
let dev_hi_hot = 0
let i_ua = 0
save v(clk_ring) i(vam) v(bias_ok)
* the 8 MHz code is defined at 27 C and 1.8 V
alter @vsupa[dc] = 1.8
option temp=27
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
let f_nom = f8_mhz
let dev_nom = 100 * abs(f_nom / 8 - 1)
echo "code_8mhz = $&code_8mhz"
echo "f_nom_mhz = $&f_nom"
.endc
.control
* ---- lo_cold: 1.62 V, -40 C, the 8 MHz code held ----
alter @vsupa[dc] = 1.62
option temp=-40
let tw_search = 0
let tw_n = 1
let tw_codes[0] = code_8mhz
let tw_vhi = 1.62
let tw_vset = 1.62
.endc
.include trim_windows.ctl
.control
let f_lo_cold = tw_f[0] / 1e6
meas tran m_i avg i(vam) from=$&tw_ta to=$&tw_tb
let i_lo_cold = m_i
let fi_lo_cold = f_lo_cold / (i_lo_cold * 1e6)
let dev_lo_cold = 100 * abs(f_lo_cold / 8 - 1)
.endc
.control
* ---- lo_hot: 1.62 V, 85 C, the 8 MHz code held ----
alter @vsupa[dc] = 1.62
option temp=85
let tw_search = 0
let tw_n = 1
let tw_codes[0] = code_8mhz
let tw_vhi = 1.62
let tw_vset = 1.62
.endc
.include trim_windows.ctl
.control
let f_lo_hot = tw_f[0] / 1e6
meas tran m_i avg i(vam) from=$&tw_ta to=$&tw_tb
let i_lo_hot = m_i
let fi_lo_hot = f_lo_hot / (i_lo_hot * 1e6)
let dev_lo_hot = 100 * abs(f_lo_hot / 8 - 1)
.endc
.control
* ---- hi_cold: 1.98 V, -40 C, the 8 MHz code held ----
alter @vsupa[dc] = 1.98
option temp=-40
let tw_search = 0
let tw_n = 1
let tw_codes[0] = code_8mhz
let tw_vhi = 1.98
let tw_vset = 1.98
.endc
.include trim_windows.ctl
.control
let f_hi_cold = tw_f[0] / 1e6
meas tran m_i avg i(vam) from=$&tw_ta to=$&tw_tb
let i_hi_cold = m_i
let fi_hi_cold = f_hi_cold / (i_hi_cold * 1e6)
let dev_hi_cold = 100 * abs(f_hi_cold / 8 - 1)
.endc
.control
* ---- hi_hot: 1.98 V, 85 C, the 8 MHz code held ----
alter @vsupa[dc] = 1.98
option temp=85
let tw_search = 0
let tw_n = 1
let tw_codes[0] = code_8mhz
let tw_vhi = 1.98
let tw_vset = 1.98
.endc
.include trim_windows.ctl
.control
let f_hi_hot = tw_f[0] / 1e6
meas tran m_i avg i(vam) from=$&tw_ta to=$&tw_tb
let i_hi_hot = m_i
let fi_hi_hot = f_hi_hot / (i_hi_hot * 1e6)
let dev_hi_hot = 100 * abs(f_hi_hot / 8 - 1)
.endc
.control
let devs = vector(5)
let devs[0] = dev_nom
let devs[1] = dev_lo_cold
let devs[2] = dev_lo_hot
let devs[3] = dev_hi_cold
let devs[4] = dev_hi_hot
let drift_pct = vecmax(devs)
echo "f_lo_cold_mhz = $&f_lo_cold"
echo "f_lo_hot_mhz = $&f_lo_hot"
echo "f_hi_cold_mhz = $&f_hi_cold"
echo "f_hi_hot_mhz = $&f_hi_hot"
let i_ua = i_lo_cold * 1e6
echo "i_lo_cold_ua = $&i_ua"
let i_ua = i_lo_hot * 1e6
echo "i_lo_hot_ua = $&i_ua"
let i_ua = i_hi_cold * 1e6
echo "i_hi_cold_ua = $&i_ua"
let i_ua = i_hi_hot * 1e6
echo "i_hi_hot_ua = $&i_ua"
echo "f_per_i_lo_cold = $&fi_lo_cold"
echo "f_per_i_lo_hot = $&fi_lo_hot"
echo "f_per_i_hi_cold = $&fi_hi_cold"
echo "f_per_i_hi_hot = $&fi_hi_hot"
echo "drift_pct = $&drift_pct"
.endc
.end
