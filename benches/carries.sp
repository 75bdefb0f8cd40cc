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
Vtrim0 t0_s 0 pwl(0 0)
Vtrim1 t1_s 0 pwl(0 0)
Vtrim2 t2_s 0 pwl(0 0)
Vtrim3 t3_s 0 pwl(0 0)
Vtrim4 t4_s 0 pwl(0 0)
Vtrim5 t5_s 0 pwl(0 0)
Rt0 t0_s trim0 50
Rt1 t1_s trim1 50
Rt2 t2_s trim2 50
Rt3 t3_s trim3 50
Rt4 t4_s trim4 50
Rt5 t5_s trim5 50
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 vbp vbp vbn ring ring clk_ring bias_ok
+ bugosc_analog
Xcg1 clk_ring 0 0 0 vdda vdda g1 sky130_fd_sc_hd__dlclkp_1
Xcg2 clk_ring 0 0 0 vdda vdda g2 sky130_fd_sc_hd__dlclkp_1
Cpin clk_ring 0 12.5f   $ estimate: the qualifier's 7 flops' CLK pins (Liberty, 1.79 fF each)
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
