model_codes: the analog part's ring frequency at the codes that the model is held to
* For the model bench's row model_agreement (model/model_bench.py: the model against these
* transistors at codes 0, 15, 16, 31, 32, 47, 48, 63); run by the model bench, which puts
* signoff's header and cells after this title line. At the run's own supply and temperature
* (the row's 27 C and 1.8 V).
* Circuit: as benches/coverage.sp: bugosc_analog (reference, core, sense, decaps, restorer) with
* idac joined to the vbp diode and the ring closed; clk_ring loaded by what the macro hangs on it;
* the bias filter's bypass closed (filt = 0); power-down released from t = 0 through 50 ohm,
* bias_ok steered high, a 5 ns current pulse into the ring to start it; trim pins through 50 ohm.
* Measured: each code in its own transient from the operating point with that code on the pins
* (trim_windows.ctl, list mode): the mean frequency of clk_ring over the whole periods in 1.3 us
* after 0.8 us (settled: the halves agree within 0.3 %). Every code gets the code-0 window of
* benches/model_ring.sp, so that a circuit fault that slows any code still gives its frequency:
* with the trim bits wired in reverse (tests/faults/trim_bit_order.patch) code 32 ran at 4.6 MHz,
* and a 1.0 us window after 0.5 us held too few periods.
* Writes model_codes.txt in the run folder: a header line, then 'code f_hz' a code. The model bench
* runs it in two parts side by side (codes 0-31 and 32-63 of the list), each code being a
* transient of its own.
.include ../ip/bugosc.spice
Vsupa vdda 0 {vdd}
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
save v(clk_ring) v(bias_ok)
set tw_clk = clk_ring
set tw_high = bias_ok
let tw_vhi = @vsupa[dc]
let tw_vset = tw_vhi
let tw_search = 0
let tw_run = 0.8u
let tw_meas = 1.3u
let tw_n = 8
compose tw_codes values 0 15 16 31 32 47 48 63
.endc
.include trim_windows.ctl
.control
echo "code f_hz" > model_codes.txt
let mc_i = 0
while mc_i lt tw_n
  let mc_c = tw_codes[mc_i]
  let mc_f = tw_f[mc_i]
  echo "$&mc_c $&mc_f" >> model_codes.txt
  let mc_i = mc_i + 1
end
.endc
.end
