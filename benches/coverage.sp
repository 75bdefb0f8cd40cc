coverage: ring frequency at trim codes 0 and 63, at 27 C and 1.8 V
* Rows coverage_low (f_code0_mhz <= 6.5) and coverage_high (f_code63_mhz >= 10), at each process
* corner with its resistor and capacitor corner; signoff sets 27 C and vdd = 1.8 V for them.
* Circuit: bugosc_analog (reference, core, decaps, restorer) with idac joined to the vbp diode and
* the ring closed; clk_ring loaded by what the macro hangs on it (two kit clock gates' CLK pins
* and the qualifier's flops, estimated). Power-down is released at 100 ns through 50 ohm with a
* 100 ps edge; the trim pins are driven through 50 ohm.
* Measured: on the restorer's output clk_ring, code 0 and code 63 each in its own transient from
* the operating point with that code (trim_windows.ctl, list mode): the mean frequency over the
* whole periods in 1.5 us after 1 us (settled: the halves of the window agree).
.include ../ip/bugosc.spice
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
let tw_meas = 1.5u
let tw_vhi = @vsupa[dc]
let tw_vset = tw_vhi
let tw_search = 0
let tw_n = 2
compose tw_codes values 0 63
.endc
.include trim_windows.ctl
.control
let f_code0_mhz = tw_f[0] / 1e6
let f_code63_mhz = tw_f[1] / 1e6
echo "f_code0_mhz = $&f_code0_mhz"
echo "f_code63_mhz = $&f_code63_mhz"
.endc
.end
