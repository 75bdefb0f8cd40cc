carries: ring frequency across the major carries 15-16, 31-32 and 47-48
* Rows step_carries (carries.max_step_pct <= 3.5) and monotonic_carries (carries.min_step_pct
* >= 0), 10 mismatch samples at each corner, at the corner's supply and temperature.
* Circuit as in coverage.sp: bugosc_analog, loop closed, clk_ring loaded as in the macro.
* Measured: the six codes, each from its own start-up out of power-down (trim_windows.ctl, list
* mode), the mean frequency over the whole periods in 1 us after 3.5 us; step = f(upper) /
* f(lower) - 1 at each carry.
.include ../ip/bugosc.spice
Vsupa vdda 0 {vdd}
Vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rpd pd_s pd 50
.include trim_pins.inc
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 vbp vbp vbn ring ring clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
.include clk_ring_load.inc
.control
set num_threads=1
set tw_clk = clk_ring
let tw_run = 3.5u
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
