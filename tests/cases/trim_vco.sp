trim search on a behavioural oscillator with a known answer
* A test case of the project's, not a model of the macro: f = F0 + DF code + DF2 code^2, so the code
* nearest 8.00 MHz is known in closed form. F0, DF and DF2 (a bow) come in as parameters.
.param F0=4.6e6 DF=0.143e6 DF2=0
Vsupa vdda 0 1.8
Vtrim0 t0 0 pwl(0 0)
Vtrim1 t1 0 pwl(0 0)
Vtrim2 t2 0 pwl(0 0)
Vtrim3 t3 0 pwl(0 0)
Vtrim4 t4 0 pwl(0 0)
Vtrim5 t5 0 pwl(0 0)
Bcode code 0 v = u(v(t0)-0.9) + 2*u(v(t1)-0.9) + 4*u(v(t2)-0.9) + 8*u(v(t3)-0.9) + 16*u(v(t4)-0.9) + 32*u(v(t5)-0.9)
Bph 0 ph i = 1e-9 * (F0 + DF * v(code) + DF2 * v(code) * v(code))
Cph ph 0 1e-9
Rph ph 0 1e15
.ic v(ph)=0
Bclk clk_ring 0 v = 0.9 + 0.9 * tanh(20 * sin(2 * 3.14159265358979 * v(ph)))
.control
set num_threads=1
set tw_clk = clk_ring
let tw_run = 0.5u
let tw_meas = 2u
let tw_vhi = 1.8
let tw_vset = 1.8
let tw_search = 1
.endc
.include ../../benches/trim_windows.ctl
.control
echo "code8 = $&code8"
echo "f8_mhz = $&f8_mhz"
.endc
.end
