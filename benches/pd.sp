pd: power-down current on the analog supply after running at code 63
* Row powerdown_current (pd.i_pd_na <= 100) at every corner (fast at 85 C included).
* Circuit: the whole macro (ip/bugosc.spice: analog blocks, kit cells, the qualifier in d_cosim),
* code 63 (the largest current to leave behind), clk_out into a kit clkbuf_4 and 10 fF of wire.
* en (through 50 ohm, 100 ps edges) rises at 0.2 us; the macro wakes and runs; en falls at 7 us,
* the qualifier parks the analog blocks. i_pd_na is the mean current into vdda from 2 to 3 us
* after en falls, from this transient (an operating point could leave latches undefined).
* Also printed: the mean over 0.5-0.6 us after en falls, the vddd current over 2-3 us, and
* clk_ok and clk_out after 3 us (both must sit low: out_parked = 1). The run lasts long enough
* (6.8 us at code 63) for the qualifier to put the vbp filter in (filt, 31 counted cycles) before
* en falls, so the stop takes it out again; vbpf_park_mv is the filter node's distance from vdda
* (parked through its closed bypass) and filt_end its control, 3 us after en falls.
.include ../ip/bugosc.spice
* KLU as the sparse solver: the default solver's equations, solved faster (pd at tt: 462 s
* against 577 s, side by side)
.option klu
.model bugosc_qual_cosim d_cosim(simulation="$ROOT/build/cosim/bugosc_qual_cosim.so" delay=300p)
Vsupa vdda 0 {vdd}
Vsupd vddd 0 {vddd}
Ven en_s 0 pwl(0 0 0.2u 0 0.2001u {vddd} 7u {vddd} 7.0001u 0)
Ren en_s en 50
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim5 trim5 0 {vdd}
Xdut vdda 0 vddd en trim0 trim1 trim2 trim3 trim4 trim5 clk_out clk_ok bugosc
Xload clk_out 0 0 vddd vddd clk_buf sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 10f   $ the integrator's wire to the clock buffer
.control
set num_threads=1
* reltol 1e-4: at the default 1e-3 a 1 ns step at ff_hot flipped the kit clock gate's latch
* node with its clock and input steady (a Newton solution on the wrong side of the keeper).
* chgtol 1e-13 beside it keeps the floor of the charges' truncation error, reltol times chgtol,
* at the default's 1e-17 C, as in the macro bench; that floor sets the step while the ring runs.
option reltol=1e-4 chgtol=1e-13
tran 1n 10.2u
meas tran i_a avg i(vsupa) from=9u to=10u
meas tran i_a05 avg i(vsupa) from=7.5u to=7.6u
meas tran i_d avg i(vsupd) from=9u to=10u
meas tran ok_end max v(clk_ok) from=10u to=10.2u
meas tran out_end max v(clk_out) from=10u to=10.2u
meas tran filt_on max v(xdut.filt) from=6u to=7u
meas tran filt_end max v(xdut.filt) from=10u to=10.2u
meas tran vbpf_end find v(xdut.xan.vbpf) at=10u
let i_pd_na = -i_a * 1e9
let i_pd_05_na = -i_a05 * 1e9
let i_pd_vddd_na = -i_d * 1e9
let out_parked = (ok_end lt 0.1) and (out_end lt 0.1)
echo "i_pd_na = $&i_pd_na"
echo "i_pd_0p5us_na = $&i_pd_05_na"
echo "i_pd_vddd_na = $&i_pd_vddd_na"
echo "out_parked = $&out_parked"
let vbpf_park_mv = (@vsupa[dc] - vbpf_end) * 1e3
echo "filt_before_stop = $&filt_on"
echo "filt_end = $&filt_end"
echo "vbpf_park_mv = $&vbpf_park_mv"
.endc
.end
