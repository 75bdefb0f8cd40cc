carries: ring frequency across the major carries 15-16, 31-32 and 47-48
* Rows step_carries (carries.max_step_pct <= 3.5) and monotonic_carries (carries.min_step_pct
* >= 0), 10 mismatch samples at each corner, at the corner's supply and temperature.
* Circuit as in coverage.sp: bugosc_analog, loop closed, clk_ring loaded as in the macro.
* Measured: the six codes, each in its own transient from the operating point with that code
* (trim_windows.ctl, list mode), the mean frequency over the whole periods in 1 us after 1 us;
* step = f(upper) / f(lower) - 1 at each carry. A window starting at 1 us reads the steady state:
* at tt, code 15, windows from 0.5, 1.0, 1.5, 2.5, 3.5 and 6.5 us gave 7.10878, 7.10859, 7.10943,
* 7.10943, 7.10943, 7.10943 MHz (schematic, a hand run of this deck), against 7.11039 MHz from
* a start-up out of power-down read at 3.5 us (the earlier method, 2.25 times the CPU). Windows
* from 0.5 us are not settled at ff_hot: code 15's halves differed by 0.66 % in every ff_hot
* mismatch sample (CI of commit 96ed145).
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
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 vbp vbp vbn ring ring clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
.include clk_ring_load.inc
Ikick 0 ring pulse(0 20u 1n 1n 1n 5n 1)
.control
set num_threads=1
set tw_clk = clk_ring
let tw_run = 1u
set tw_high = bias_ok
let tw_meas = 1u
let tw_vhi = @vsupa[dc]
let tw_vset = tw_vhi
let tw_search = 0
let tw_n = 6
compose tw_codes values 15 16 31 32 47 48
.endc
.include trim_windows.ctl
.control
let s15 = 100 * (tw_f[1] / tw_f[0] - 1)
let s31 = 100 * (tw_f[3] / tw_f[2] - 1)
let s47 = 100 * (tw_f[5] / tw_f[4] - 1)
let cs = vector(3)
let cs[0] = s15
let cs[1] = s31
let cs[2] = s47
let max_step_pct = vecmax(cs)
let min_step_pct = vecmin(cs)
echo "step_15_16_pct = $&s15"
echo "step_31_32_pct = $&s31"
echo "step_47_48_pct = $&s47"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
.endc
.end
