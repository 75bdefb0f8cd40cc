mirror_dc: DC output current of the binary-weighted trim mirror at all 64 codes
* Rows step_dc (mirror_dc.max_step_pct <= 3.5) and monotonic_dc (mirror_dc.min_step_pct >= 0),
* 30 mismatch samples at each corner.
* Circuit: bugosc_analog with a 0 V ammeter between the vbp diode and idac (the mirror's summed
* output), the ring opened with stage 1's input held low (a DC run needs no oscillation), clk_ring
* loaded as in the macro. Trim pins through 50 ohm.
* Measured: i(vam) at each code from a DC sweep of the code (the same operating points as one
* op a code, a third of the CPU: identical to six digits at tt); step(c) = I(c+1) / I(c) - 1 for
* c = 0..62. Also printed: the code of the largest step (its lower code), the first step I(1)/I(0)
* - 1, and I(0) and I(63) in uA. An operating point whose reference did not start (I(0) under
* 0.2 uA) stops the run with an error.
.include ../ip/bugosc.spice
* KLU as the sparse solver: the same solutions, faster (tt sample 1: 51.7 s against 64.5 s side
* by side; all 90 runs of the rows gave the figures of the default solver, two of them 1 apart in
* the sixth digit)
.option klu
Vsupa vdda 0 {vdd}
Vpd pd_s 0 0
Rpd pd_s pd 50
* the trim pins: the code, a bench voltage swept 0..63 by a DC sweep, decoded into six levels
* (bench stimulus, through 50 ohm like any pin driver); each step starts from the last solution
Vcode code 0 0
Btrim0 t0_s 0 v = {vdd} * (floor(v(code) / 1 + 1e-6) - 2 * floor(v(code) / 2 + 1e-6))
Btrim1 t1_s 0 v = {vdd} * (floor(v(code) / 2 + 1e-6) - 2 * floor(v(code) / 4 + 1e-6))
Btrim2 t2_s 0 v = {vdd} * (floor(v(code) / 4 + 1e-6) - 2 * floor(v(code) / 8 + 1e-6))
Btrim3 t3_s 0 v = {vdd} * (floor(v(code) / 8 + 1e-6) - 2 * floor(v(code) / 16 + 1e-6))
Btrim4 t4_s 0 v = {vdd} * (floor(v(code) / 16 + 1e-6) - 2 * floor(v(code) / 32 + 1e-6))
Btrim5 t5_s 0 v = {vdd} * (floor(v(code) / 32 + 1e-6) - 2 * floor(v(code) / 64 + 1e-6))
Rt0 t0_s trim0 50
Rt1 t1_s trim1 50
Rt2 t2_s trim2 50
Rt3 t3_s trim3 50
Rt4 t4_s trim4 50
Rt5 t5_s trim5 50
Vam vbp idac 0
Vrin ring_in_s 0 0
Rrin ring_in_s ring_in 50
Xan vdda 0 pd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out clk_ring bias_ok
+ filt bugosc_analog
* filt: the bias filter's bypass closed (0) for start-up and frequency windows
Vfilt filt 0 0
Cload clk_ring 0 21f   $ estimate: two dlclkp_1 CLK pins and seven flops (Liberty)
.nodeset v(bias_ok)={vdd}
.control
set num_threads=1
let imir = vector(64)
let bok = vector(64)
dc vcode 0 63 1
let ic = i(vam)
let vb = v(bias_ok)
let c = 0
while c lt 64
  let imir[c] = ic[c]
  let bok[c] = vb[c]
  let c = c + 1
end
* bias_ok low at any code means the start-up precharge is on in that solution: not the mirror
if vecmin(bok) lt @vsupa[dc] / 2
  echo "mirror_dc: error: bias_ok low in the operating point at some code (the precharge on)"
  quit 1
end
if imir[0] lt 0.2u
  echo "mirror_dc: error: I(0) is $&imir[0] A: the reference did not start in the operating point"
  quit 1
end
let steps = vector(63)
let c = 0
let worst = 0
while c lt 63
  let steps[c] = 100 * (imir[c + 1] / imir[c] - 1)
  if steps[c] gt steps[worst]
    let worst = c
  end
  let c = c + 1
end
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let first_step_pct = steps[0]
let i_code0_ua = imir[0] * 1e6
let i_code63_ua = imir[63] * 1e6
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "worst_step_code = $&worst"
echo "first_step_pct = $&first_step_pct"
echo "i_code0_ua = $&i_code0_ua"
echo "i_code63_ua = $&i_code63_ua"
.endc
.end
