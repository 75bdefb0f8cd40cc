# bugosc design failures

One entry a failure met while designing: what failed, its cause, its fix. Each entry names its
run: a hand run (a block's own plain ngspice deck with the kit's corner models, or a copy of a
bench's deck, kept outside the repository), a bench of the project's (`signoff sim
signoff/bugosc.toml BENCH --corner C`), or a layout check (`signoff run signoff/core.toml`).
Figures are from the schematic unless an entry says extracted.

## Qualifier: pd glitched low in the first cycles of a run
Run: hand runs of the qualifier in d_cosim with the kit cells as transistors, tt; Icarus.
- Failed: pd (power-down to the analog blocks) fell for one cycle when en fell within the first
  three ring cycles of a run.
- Cause: the pd flop started in the 'parked' state and was cleared on a synchronous edge.
- Fix: pd_q is set only after s1_ok (the synchroniser's first stage holds a real sample of en),
  and clears synchronously only on a confirmed restart.

## Qualifier: a restart before the bias fell left pd stuck high
Run: reading the RTL against the stop sequence, then the same hand runs.
- Failed: with pd_q clearing only after bias_ok fell, an en that came back after pd rose but
  before the mirror stopped left pd_q high; the next stop would park the analog blocks with the
  output gate open (the runt of design review R3).
- Cause: the only clear of pd_q was the asynchronous one from NOT bias_ok.
- Fix: pd_q also clears on a synchronised restart (s1 and run_s both high).

## d_cosim demo: unknown subcircuit special_nfet_01v8
Run: hand run of the qualifier in d_cosim, tt.
- Failed: the kit clock gate sky130_fd_sc_hd__dlclkp_1 did not elaborate in a hand run.
- Cause: its netlist uses the special_nfet_01v8 models, which a hand-made corner header lacked.
- Fix: benches take the models from signoff's header (the kit's whole corner, specialised cells
  included); hand runs include the special FET files too.

## d_cosim demo: a 23 us run took 346 s
Run: hand run of the qualifier in d_cosim, tt.
- Failed: the first demo transient ran for six minutes.
- Cause: `tran 20p` caps the time step at 20 ps (1.1 million points).
- Fix: `tran 1n` (0.5 ns in the benches) and ngspice's own step control: 10 s.

## Verilated library named '.so'
Run: `make cosim`.
- Failed: `ngspice vlnggen` wrote a library called `.so`.
- Cause: it names its output after the first `*.v` argument only; the sources are `*.sv`.
- Fix: the make rule copies the single library it finds to bugosc_qual_cosim.so.

## Trim search picked code 60 for 8 MHz
Run: `signoff sim signoff/bugosc.toml macro --corner tt`, then coverage at tt.
- Failed: the macro bench's first search at tt measured code 63 at 5.6 MHz right after code 0,
  estimated past the range, and then chose code 60 (12.7 MHz).
- Cause: every window after a code step was read 0.3 us after the step, while the mirror's gate
  line recovers from the charge that the units' source switches move with a time constant of
  about 0.6 us (C of the line over the input diode's gm): the frequency had not settled.
- Fix: a first estimate from code 24 alone with the design's law f ~ (32 + code), so the search
  never steps from 0 to 63; then 2.5 us of settling after each step. That still read code 24
  0.7 % fast against the macro's steady state (the line's recovery after a step has a slow
  part), so each code now runs from its own start-up out of power-down (3.5 us, then 1 us
  measured), which matched the steady state. tests/test_trim_windows.py covers the search; the
  benches print each code and frequency.

## Control-language results lost after the next analysis
Run: `signoff sim ... jitter --corner tt` and `... macro --corner tt`.
- Failed: results computed after one transient (the 8 MHz code, a settled current) read as
  missing after the next one.
- Cause: in ngspice's control language a new vector goes into the current plot, which the next
  analysis replaces; only the constants plot is seen from every plot.
- Fix: each bench and trim_windows.ctl make every vector that must outlive an analysis before the
  first analysis (in the constants plot), and read measurements into short-lived names first.

## Icarus: unknown reported on a known vector
Run: a throwaway Icarus bench of the qualifier.
- Failed: a throwaway reset check in Icarus 13 reported unknown outputs on fully known values.
- Cause: `$isunknown` in Icarus 13 returned 1 on a known vector.
- Fix: use the reduction `(^vec) === 1'bx` in the reset test (the test comes with the logic's
  bench).

## Reference: iref moved 3.8 % over the supply range
Run: hand runs of bugosc_ref, tt, 1.62 and 1.98 V.
- Failed: iref changed 3.8 % between 1.62 and 1.98 V.
- Cause: drain-induced barrier lowering of the L = 2 pair device M2 (early voltage about 6 V in
  weak inversion).
- Fix: a cascode on M2, its gate from a resistor above the pair's gate line: 1.2-1.6 %.

## Reference: a stable false state at 0.13 uA
Run: hand run of bugosc_ref, start-up transient.
- Failed: the reference settled at 0.13 uA.
- Cause: a 16/0.5 cascode had a threshold above M1's, so M2 sat in triode on the way up.
- Fix: cascode 56/1, whose VGS stays below M1's at nA currents.

## Reference: dead state at ss_cold not detected
Run: hand run of bugosc_ref, ss_cold, supply ramp.
- Failed: with the supply ramped at ss_cold, the start-up leg never fired.
- Cause: a start-up sense fed from the PMOS gate line cannot fire while that line rests at
  vdda - 0.7 V with pA currents.
- Fix: a start-up node preset in power-down and coupled up by a supply ramp, plus a static
  pg-to-nc diode injector for the dead DC state.

## Reference: loop peaking of 7.5 times
Run: hand run of bugosc_ref, loop gain by AC, ss_cold.
- Failed: the reference's loop gain reached 1.15 near 2.5 MHz at ss_cold.
- Cause: the cascode's follower action on its source node pulled on the PMOS gate line.
- Fix: a 0.63 pF MOS capacitor on the cascode gate: the loop gain never exceeds its DC value 0.38.

## Reference: start-up of at least 1 us with three equal branches
Run: hand run of bugosc_ref, ss_cold, from power-down.
- Failed: the planned 3 x 1 uA reference took 1 us or more to start at ss_cold.
- Cause: a 2.7 pF gate line over a 1 uA diode, slowed further by the positive feedback.
- Fix: a 3:1 split (3 units at 1.5 uA on the diode, 8 units at 0.5 uA): 0.52 us at ss_cold.

## Supply current read 10 uA high in a transient
Run: hand runs of bugosc_ref and bugosc_core, transient supply and mirror currents.
- Failed: averaged supply and mirror currents showed ringing of up to +/-30 %.
- Cause: the trapezoidal rule rings on voltage-source branch currents at stiff nodes.
- Fix: Gear integration for every simulation (signoff/bugosc.toml [spice] options).

## Core: bias_ok read 1 through a power-on ramp
Run: hand run of bugosc_core, 10 us supply ramp with no reference current, tt and ss_cold.
- Failed: with a PMOS string pulling the sense node up, bias_ok read 1 while the supply ramped.
- Cause: the sense node starts at 0 V with the supply, and the string cannot lift it through its
  own 0.5 pF while its gates couple it down.
- Fix: the sense node rests at 0 V by design: copies of a sense diode pull it up against a
  bias-free NMOS string behind a keeper, with power-on capacitors and a skewed inverter.

## Core: a wide PMOS copy gave one times the current instead of eight
Run: hand run of bugosc_core, operating point, tt.
- Failed: a x8 copy of the sense diode carried the diode's current.
- Cause: the models' width bins differ in threshold between 0.42 um and 3.4 um.
- Fix: the copies are identical 0.42/0.5 instances.

## Core: the ring ran at 26 MHz with the planned 40 fF a node
Run: hand run of bugosc_core with a current source for iref, tt.
- Failed: the first ring cut oscillated at three times the target.
- Cause: the next stage trips near its threshold, not at VDD/2, so a node swings far less than
  rail to rail before the next stage switches.
- Fix: the node load was set by simulation (a PMOS gate capacitor 2/5.25 to vdda a node).

## Power-down current 168 nA at ff_hot
Run: `signoff sim signoff/bugosc.toml pd --corner ff_hot`; then a hand run of each block in
power-down with its own supply at ff_hot (restorer 83 nA, output buffer 83 nA, core 1.2 nA,
reference 0.4 nA), and one of single devices for the leakage per um.
- Failed: the pd bench read 168 nA at ff_hot against 100 nA.
- Cause: the restorer's and output buffer's PMOS at L = 0.15 that are off in power-down: an off
  pfet_01v8 at L = 0.15 leaks 57 nA per um at ff, 85 C (2 pA at L = 0.25).
- Fix: PMOS at L = 0.35 (widths grown to keep the drive): about 2 nA left for the blocks at ff_hot.

## Wake-up: gated periods 6-12 % short
Run: `signoff sim signoff/bugosc.toml macro --corner tt` (the ring period read from its debug
waveforms); after the fix the fresh-clone CI run reads 0.07-0.24 % over the three corners.
- Failed: the macro bench at tt read period_err_pct 6.3 %, then 11.6 % with a faster sense.
- Cause: the start-up precharge overshoots the mirror's gate line (up to five times the final
  current), and the line then settles through the input diode with C/gm of about 0.6 us; the
  qualifier's 18 cycles end before that.
- Fix: the diode's gm is iref/(n Ut), so iref sets the time constant: 40 input units at 2 uA
  (unit current unchanged) halve it for 1 uA more supply current.

## A glitch at the output clock gate's first pulse, from the simulator
Run: the first full `signoff run` (ff_hot), then a hand rerun of its deck with every node saved,
and the same at reltol 1e-4.
- Failed: the macro bench at ff_hot (and once at tt) counted a 0.9 ns pulse on clk_out about half
  a period after gate_en rose, in one wake-up of three; the short period also read as a 51 %
  period error.
- Cause: not the circuit. With the clock gate's CLK high and steady and GATE steady, the kit
  cell's latch node (a_476_413#) dropped from 1.98 V to 0.76 V within one 0.15 ns step at the
  default reltol of 1e-3: a Newton solution on the wrong side of the latch's keeper, after a
  0.65 ns step. The same run at reltol 1e-4 holds the latch and shows no glitch.
- Fix: the macro and pd benches run their transients at reltol 1e-4 (about twice the steps).

## Trim windows: a settled window judged unsettled
Run: `signoff sim signoff/bugosc.toml refstart --corner ss_cold` (sample 1), then a hand run of
its deck printing 29 single periods at code 24.
- Failed: the first settling check (last period of a window against its first, 0.1 %) stopped a
  run whose frequency was settled: 0.18 %.
- Cause: single periods scatter with the simulator's time step: 142.34 to 142.73 ns (0.27 % peak
  to peak) around a steady 142.55 ns at ss, 27 C.
- Fix: the check compares the mean periods of the window's two halves, within 0.3 %; a window
  must hold at least three whole periods (coverage's windows grew to 1.5 us for code 0).

## Sense: the reference's current wired to nothing
Run: hand run of the refstart deck's operating point, ss_cold sample 1, after the sense gained
its reference arm.
- Failed: bias_ok 0 in the operating point, the start-up precharge on, 117 uA from vdda, and
  clk_ring held low, so the trim search found no clock edge.
- Cause: the new sense string and its inverter hung on a node named rx, while the reference's
  copy came in on the port iok: nothing pulled rx up.
- Fix: the sense node is the port iok itself.

## bias_ok armed by one unit of the reference came 0.7 us late
Run: `signoff sim signoff/bugosc.toml refstart --corner ss_cold` (5 samples), then a hand run of
sample 1's enable case.
- Failed: the enable case took 3.93-4.11 us against 1.79-2.03 us before (limit 5 us).
- Cause: one unit (0.35 uA at ss_cold) charged the sense node (about 60 fF with its power-on
  capacitor) against the string: bias_ok rose at 1.19 us instead of 0.49 us, and the start-up
  precharge meanwhile overshot the gate line 14-fold (30 uA from the mirror).
- Fix: two units and a power-on capacitor of a fifth the size: the reference's arm now rises at
  0.41 us, before the mirror's (0.49 us); enable 1.79-2.03 us, ramp 1.96-2.20 us at ss_cold.

## Layout: core bench vectors lost after a second operating point
Run: `signoff run signoff/core.toml`.
- Failed: the core bench gave `RHS "ihi / ilo" invalid`.
- Cause: a vector made after the first `op` lives in that op's plot, gone after the second.
- Fix: the vector is made before the first `op`.

## Layout: l = 0.15 devices broke li spacing
Run: `signoff run` of kind analog on a scratch copy with a mock filter device.
- Failed: li.3 in both DRC decks.
- Cause: the source and drain li strips were 0.11 um apart.
- Fix: each strip passes its licons by 0.08 um on its outer side only.

## Layout: a long device too far from its tap
Run: the same scratch copy, Magic DRC.
- Failed: LU.3 ("P-diff distance to N-tap") on a device with L = 20.
- Cause: the top of its diffusion lay more than 15 um from its only tap.
- Fix: a device taller than 13 um gets a tap up its side too.

## Layout: neighbouring PMOS wells no longer abutting
Run: the same scratch copy, both DRC decks.
- Failed: nwell.2a after the side-tap fix.
- Cause: the side tap widened one well so that it no longer abutted the next.
- Fix: each well reaches the next device's well; PMOS on different bodies sit 1.3 um apart.

## Extracted ring 15 % slower than the schematic
Run: hand run of the extracted core alone (`signoff run signoff/core.toml` netlist), ring
closed, ss at 27 C, 1.8 V.
- Failed: code 0 fell from 4.925 to 4.170 MHz (-15.3 %), code 63 from 13.82 to 11.78 MHz
  (-14.7 %), extracted against schematic.
- Cause: each ring node spans its own switches, a PMOS and an NMOS starve device and the next
  stage's switches (about 35 um of met2 on 0.24 um spaced buses, about 0.19 fF/um of coupling):
  8.6-9.8 fF a node against the 3 fF once estimated (and none since the block was drawn).
- Fix so far: stage-wise placement, nodes on the nearest tracks, shared tracks, 0.75 um pitch.

## Wake-up: the filter's fast charge ran past its level
Run: `signoff sim signoff/bugosc.toml macro --corner tt` (the first wake after 2.9 us of
power-down), then hand runs of the analog part's wake-up (8 MHz code, pd released after a long
power-down, schematic) at tt, ss_cold, ss_cold_hi and ff_hot.
- Failed: period_err_pct 7.99 % at tt (6.7-9.6 % at the corners in earlier runs); the ring ran
  5 times too fast at bias_ok and its period was within 2 % only 1.7 us later.
- Cause: the fast charge's sink (a PMOS stack like the vbp diode against two mirror units) stops
  on a level set by the units, and at a wake-up the units carry the start-up precharge's
  overshoot of the gate line (0.617 V against 0.478 V final at tt): the sink pulled vbp and vbpf
  to 0.38 V against 0.65 V, vbn overshot to 0.87 V against 0.69 V, and the chain relaxed through
  two time constants of about 0.2 us each.
- Fix: no fast charge. The precharge's overshoot of idac itself pulls vbpf down, and the ring
  starts only once vbpf and vbn are near their levels (0.6-1.3 us after pd falls), so the 18
  cycles after bias_ok are counted on settled bias: the 18th period within 0.05 % of final at
  the four locked corners in the hand runs. The macro bench's wakes grew to 1.8 us + 20 periods
  before each stop.

## Power-on: a runt on clk_out at 0.69 V
Run: `signoff sim signoff/bugosc.toml poweron --corner tt`, then a hand run of its ramp with the
output clock gate's GCLK and the output buffer's inner node saved.
- Failed: glitches 1: clk_out rose to 0.199 V (0.29 of vddd) at 3.8 us of the 10 us ramp.
- Cause: below the transistors' thresholds the kit clock gate's GCLK followed vddd (its latch
  preset at 1); when it fell, at vdda of about 0.6 V, the output buffer's first PMOS was too weak
  to lift its inner node for 0.3 us, and the second stage pulled clk_out up meanwhile.
- Fix: the buffer's first stage is a NAND with bias_ok, which is a clean 0 there: clk_out's
  highest level before clk_ok fell to 0.105 V in the same hand run.

## Wake-up on the extracted core: 10-34 % period error
Run: `signoff run signoff/bugosc.toml` (the first run with bugosc_core extracted), then hand runs
of the analog part's wake-up (8 MHz code, pd released after a long power-down) with the
extracted netlist and with the schematic, at tt and ss_cold_hi.
- Failed: period_err_pct 9.9 % (ff_hot) to 33.7 % (ss_cold_hi), 3 glitches at ss_cold_hi (short
  periods); 18.4 % at tt. With the schematic core the same deck had read 0.09-0.19 %.
- Cause: the sense node sd is slower in the drawn core (its wiring), so bias_ok rose 0.15 us
  later; the start-up precharge held the gate line at its overshoot that much longer, idac's
  overshoot pulled vbp and the filter's node to 0.3 V (0.65 V final), vbn overshot to 0.92 V and
  the ring ran 5 times fast when the count began: its 18 cycles took 1 us. The schematic had
  passed by a narrow margin of timing, not by design.
- Tried: a weaker precharge (4/1 to 2/1 and 1/1: bias_ok came later still, same overshoot); a
  clamp diode on the gate line while the precharge runs (10-100 um wide at L = 1: the line's
  peak fell 35 mV, the error did not move).
- Fix: bias_ok also waits for a settling detector (four copies of the mirror unit on the line
  against one M5 unit of the reference, I2 = iref/4), and the precharge stops on its own signal
  pdn (design review D3's deadlock avoided). Hand runs, extracted core: bias_ok 0.8 us after pd at
  tt and 0.9 us at ss_cold_hi, the 18th period after it within 0.2 % of final; the macro bench
  (`signoff sim signoff/bugosc.toml macro --corner tt,ss_cold_hi,ss_cold,ff_hot`): 0.375 % tt,
  0.769 % ss_cold_hi, 1.328 % ss_cold, wake 2.8-3.8 us.

## The trim-bit fault can't be drawn
Run: `signoff run signoff/bugosc.toml`, faults check; then the patched generator and
layout/core.py by hand.
- Failed: trim_bit_weights was not caught: coverage_high did not move.
- Cause: the fault's build made the patched netlist, but the benches simulate the drawn core,
  which stayed as drawn. Redrawn from the patched netlist, layout/core.py stops at "row 5: spare
  slots inside the active span" (bit 0 with no unit, bit 5 with 10 break the common-centroid
  array).
- Fix: none for this fault: it stays as a listed miss on signoff/pending, its build now drawing
  the core as the real flow does. A ring-capacitor slip that the script can draw
  (tests/faults/ring_cap_length.patch) guards coverage_high on the drawn core.

## Reference start-up after a supply ramp at ss_cold: 6 us
Run: `signoff sim signoff/bugosc.toml refstart --corner ss_cold,ss_cold_hi` (5 samples each),
then a hand run of the ramp case at ss_cold (nominal) with the sense's nodes saved.
- Failed: ramp_us 5.77-6.22 us at ss_cold (limit 5); 3.55-3.96 us at ss_cold_hi. The locked row
  takes its samples at tt only (2.25-2.54 us there), so CI had not run this corner.
- Cause (read from the waveforms, not proven device by device): at 8.0 us, vdda 1.30 V, the rx
  node (iok) sat at 0.61 V, near both thresholds of its squaring inverter at ss, -40 C, and
  bias_ok read 1 (1.30 V) with the gate line at 0.13 V (its final 0.545 V); the precharge stopped
  and the line was charged by iref alone until 14.5 us.
- Fix (first attempt, a hand run of the ramp case alone at ss_cold, code 32, saving the sense's
  and the reference's nodes): the cause above was read wrong. At 8 us the reference had not
  started at all: its start-up node s sat at 0.48 vdda, coupled up by the ramp, and the
  reference only ran once the ramp ended (10.3 us). iok rose to 0.47 vdda without any current
  from the reference: the rx string's 24 long NMOS, gates at vdda, couple the ramp into the
  string through their gate capacitance (about 0.2 uA at 0.16 V/us), which the string itself
  hardly conducts at 1.3 V and -40 C. Squaring s for the iok switch alone changed nothing
  (5.86 us); a 3 x 3 um gate capacitor on iok instead of 1 x 1 brought it to 3.83 us, but
  bias_ok still pulsed high for 0.3 us at 9 us with the reference off.
- Fix (second attempt, kept): bugosc_ref clamps iok to vssa while s is above about a third of
  vdda (s squared by a skewed inverter pair, a 1/0.5 NMOS clamp): rx can't rise before the
  reference's own start-up has ended, the precharge runs until then, and the line starts from
  its precharged level. `signoff sim signoff/bugosc.toml refstart -j 3` (schematic blocks, core
  extracted): ramp_us 3.46 us at ss_cold (was 5.76), 0.44-3.46 us over the four corners, 0.96-1.33
  us over the 5 samples at tt; enable_us unchanged (1.48-2.53 us). With mismatch at ss_cold
  (`signoff sim signoff/bugosc.toml refstart --corner ss_cold --samples 5`, with the six-copy
  settling detector of the next entry): ramp_us 3.39-3.73 us over the 5 samples, enable_us at
  most 2.58 us.
- Failed then: the whole macro's power-on (`signoff sim signoff/bugosc.toml poweron --corner
  tt,ss_cold --samples 0`): poweron_periods 2.81 % at tt, 2.08 % at ss_cold (at most 2; 0.30-0.82 %
  before). With the precharge running at full strength until the reference ran, it pushed the
  line 99 mV over its final value at tt (7.4 us into the ramp); bias_ok rose before the ramp
  ended, and the first gated periods still saw the line's tail (+0.55 mV, about 2 % of current).
- Third attempt: the strong precharge pair stops on sx alone, and the sense's keeper latches sx
  only once pdn (sx AND rx), so sx follows the line until the reference runs. Power-on was back
  to 0.30-0.40 % at tt and ss_cold, but the ramp case took 4.57 us at ss_cold_hi: in a ramp the
  sense diode charges its own node's capacitance, the copies read high with the line at 0.05 V,
  and the strong pair stopped early.
- Fourth attempt, kept: a weak precharge branch (0.42/2 PMOS) beside the strong pair, on until
  pdn, holds the line near its level between sx and the reference's start. Hand runs of the ramp
  case (analog part, core extracted): settled 0.63 us after the ramp at tt, 1.99 us at ss_cold,
  0.91 us at ss_cold_hi (0.42/5: 1.90, 2.31, 0.99 us; 0.42/12: 2.24, 2.62, 1.14 us); the line
  56 mV over its final at tt. Power-on (`signoff sim signoff/bugosc.toml poweron --corner
  tt,ss_cold --samples 0`, in a copy of the tree with this sense): poweron_periods 0.327 % at tt,
  0.396 % at ss_cold, no glitches. With it in the tree, `signoff sim signoff/bugosc.toml
  refstart -j 3`: ramp_us 0.61-1.16 us over the 5 samples at tt, 0.43-1.99 us over the four
  corners (ss_cold the worst); enable_us 1.51-2.54 us.

## Wake-up at ff, 85 C, 1.62 V, high passives: 3.3 % (crossing)
Run: `make crossings` (signoff/sweeps/crossings.toml, macro at ff_highrc_lo, extracted core).
- Failed: period_err_pct 3.275 % (at most 2 %); the six other crossings read 0.40-1.19 %.
- Cause (from the run's clk_out record): in each of the three wakes the first gated period is
  3.1-3.3 % short, and the error shrinks by about 0.8 a period. The ring runs at 10.6 MHz there
  (94 ns), so the 18 cycles counted after bias_ok last only 1.7 us, against 2.3-3.2 us at the
  locked corners, while the bias lines relax with about 0.45 us.
- Fix: the settling detector lets bias_ok rise later: six copies of the mirror unit against iov
  instead of four (bias_ok once a unit carries less than 1.7 times its final current, not 2.5
  times). `signoff sim signoff/sweeps/crossings.toml macro --corner ff_highrc_lo --samples 0`
  (core extracted): period_err_pct 0.996 % (was 3.28 %), wake-up 2.90 us. The cost at the
  slowest corner, `signoff sim signoff/bugosc.toml macro --corner ss_cold_hi --samples 0`:
  wake-up 4.33 us (was 3.83 us; at most 5), period_err_pct 0.77 %. Rerun with the final sense
  (previous entry): 0.988 % and 2.84 us at ff_highrc_lo; 4.30 us and 0.77 % at ss_cold_hi.

## The ring-capacitor fault is not caught
Run: `signoff run signoff/bugosc.toml` in CI (commit aeff2bf) and `signoff run
signoff/bugosc.toml --only faults`; then the coverage bench by hand on a patched copy at ss_cold.
- Failed: ring_cap_length gave no value for coverage_high at any corner.
- Cause: typed 2/47 the capacitor has no model (L above 20 um); typed 20/4.7 (and 2/7.4 by
  hand) the ring is so slow that the trim window of code 0 stops the whole run with "no two clock
  edges" or "fewer than three whole periods" before code 63 is measured.
- Fix: benches/trim_windows.ctl counts the clock's rising crossings in each window on the
  record's own points and, with fewer than four, runs the window again four times as long, at
  most three times (64 times its length), before it gives up with an error. A hand run of the
  patched copy (`signoff sim signoff/bugosc.toml coverage --corner tt` in a copy with
  tests/faults/ring_cap_length.patch applied and the core redrawn): coverage_high 1.21 MHz
  (at least 10), coverage_low 0.42 MHz: the row fails with a figure, so the fault is caught.

## Model: the ring's power law left ff_hot at the edge of its row
Run: `signoff sim <a copy of signoff/bugosc.toml with the model bench> model --corner
tt,ss_cold,ff_hot` (core extracted), with f = RING_K (idac / 1 uA)^RING_ALPHA.
- Failed (nearly): model_agreement 1.54 % at tt, 1.08 % at ss_cold, 1.984 % at ff_hot (at most 2).
- Cause: the ring's frequency bows against its bias current (f / i peaks mid-span, 3 % at tt and
  6 % at ff_hot), which a power law of the current alone follows only to 1.4-2.0 % at the codes.
- Fix: the ring's law takes an offset current, f = RING_K ((idac - RING_I0) / 1 uA)^RING_ALPHA,
  a twelfth parameter of the model (model/bugosc_model.sv, model/fit.py). `signoff sim
  signoff/bugosc.toml model --corner tt`: 0.16 %.

## Trim windows: four rises were not three whole periods
Run: the model bench's code deck on a patched core (a hand run of the model fault).
- Failed: "fewer than three whole periods in the window" at code 32, after the window had been
  lengthened to hold four rises.
- Cause: the lengthening stopped at four rising crossings, but the count that follows takes
  floor((tb - r1) / P) rises, which is 3 for four rises that end near the window's end.
- Fix: benches/trim_windows.ctl lengthens until the window holds five rises.

## Reference start-up: a short power-down left it off
Run: `signoff sim signoff/bugosc.toml rewake --corner ss_cold` on the reference as it was (core
extracted; the bench's flop then added 1 ns, so the holds ran 11, 26, 41 and 61 ns); hand runs of the analog part (ring held, pd through the macro's kit buf_1) with one
pd pulse of 2-1000 ns from a running state at the four locked corners.
- Failed: after en returned 25 ns after pd rose, bias_ok did not rise again within the 5.8 us
  left to the window, and clk_ok never came; after 10 ns the wake-up took 5.47 us (limit 5). The
  hand runs: after 19 ns at ss_cold and 9 ns at ss_cold_hi bias_ok did not return within 6 us.
- Cause: the start-up node s was set in power-down only by a 0.42/1 PMOS on pdb against MS2,
  which holds s down while ng is still at its running level. At ss, -40 C the clamps empty the
  loop before s is high; when pd falls then, s is left part-way up with nothing driving it (MS2
  off, the precharge PMOS off), too low for the kick. The diode MSI from pg to nc falls below
  its threshold at -40 C with the loop still off, so it does not start it either.
- Fix: s is driven by MPU (2/0.5) while a node a reads that the loop carries no current: a is
  pulled up by a copy of pg and down by a small copy of ng, and cleared by pd. pd sets s within
  10-20 ns; after pd falls, s stays driven until pg carries current. The old 0.42/1 preset goes;
  MSI stays, since it shortens the supply-ramp case at ss_cold (1.98 against 2.19 us). Hand runs
  at tt, ss and ff, 1.62 and 1.98 V, -40 and 85 C: bias_ok 0.78-1.47 us after pd falls for
  every power-down of 5-40 ns, and 0.50-1.09 us from the dead state (ng, nc at 0, pg at vdda, s
  and a at 0) with en high.

## refstart: the ring's start pulse was 1 A in the start-up cases
Run: reading benches/refstart.sp while writing the rewake bench.
- Failed: the start-up cases meant to switch the ring's 5 ns start pulse off with `let pz =
  vector(2)`, which in ngspice is the vector 0, 1: the pulse source became a constant 1 A into
  ring_out through both start-up cases.
- Cause: ngspice's vector(n) counts 0 .. n-1; it is not n zeros.
- Fix: `vector(2) * 0`. `signoff sim signoff/bugosc.toml refstart --corner tt --samples 0`,
  with the reference mended for the short power-down: enable 1.853 us and ramp 0.623 us, against
  1.851 and 0.621 us with the 1 A source (the same, on the previous deck); the ring's last node
  was held high either way, as its first stage's input is held low.

## rewake: a filter opening just before en's fall stopped the figures
Run: `signoff sim` of a copy of the rewake bench with power-downs of 100-400 ns, ss_cold.
- Failed: benches/macro_post.py stopped with "no whole gated period on both sides of the opening"
  for a wake whose filter opened 0.17 us before en fell.
- Cause: the rewake bench's stops come at no set phase of the wake, so the qualifier can open the
  filter less than a period before en falls; macro_post wanted a whole period after every
  opening, as the macro bench's wakes stop before theirs or run on after it.
- Fix: such an opening gives its residuals but no step; the last wake's opening must still have
  a whole period after it (tests/test_macro_post.py). That run's figures: wake-up at most
  4.15 us, gated period error at most 1.57 % (after 150 ns), no glitch.

## rewake: bench logic built from vector(n), and a measure of exactly 0 V
Run: writing benches/rewake.sp; `signoff sim` of it at ss_cold on the reference as it was.
- Failed: the first version set its sources with `vector(n)`, which counts 0 .. n-1, so en's
  flop would have been held set and stopped at t = 0; and a run was voided because bias_ok, held
  at 0 V by the dead reference, gave a max measure of exactly 0, which signoff reads as a window
  outside the run.
- Cause: ngspice's vector(n) is not n zeros; a flat 0 V level measures as exactly 0.
- Fix: `vector(n) * 0` for every zero source; bias_ok is measured 1 V up (bok_up). Both before
  any committed run of the deck.

## CI: over its 7200 s once the rewake bench was added
Run: `.ci/run` in a fresh clone of commit 0b4cc5d with an empty HOME, and CI of the same commits.
- Failed: neither finished within 7200 s. The local run was still in its benches 155 minutes
  in (rewake at ff_hot running; the planted faults and signoff/core.toml not begun): whole-macro
  runs took 32-45 minutes each with seven other runs beside them (macro seven runs, rewake four,
  poweron four, pd four), carries 30 runs of about 5 minutes, and the rewake runs, whose rows
  came last in signoff/bugosc.toml, started 95-110 minutes in.
- Cause: four rewake runs of about 40 minutes were added to a CI that already took 66 minutes,
  on a machine that ran the same decks about twice as slowly as when that time was taken; and
  signoff starts runs in the order of the rows, so the longest runs began last.
- Fix: KLU as the sparse solver in the transient decks of CI except jitter's .noise (pd at tt
  462 s against 577 s, two runs side by side; macro at ss_cold gave the same wake-up, period
  error, code and current to the last printed digit, pd 13.65 against 13.61 nA); poweron's
  search windows as the macro bench's (0.5 us settling and 1 us measured instead of 1 and
  1.5 us); and the project's own rows ordered longest first (rewake, the macro's mismatch
  samples, poweron). With these, `.ci/run` of commit 96ed145 ran its benches in 103 minutes
  (signoff's spec check: 6167 s).
- Tried and dropped: device bypass (`.option bypass=1`): pd at ss_cold read 12.36 against
  13.65 nA, and 0.80 against 1.71 uA 0.5 us after en fell. `trtol=70` beside reltol 1e-4 in the
  macro bench: the same figures at ff_hot and ss_cold and no shorter run. carries windows from
  0.5 us instead of 1 us (within 0.03 points of the old steps at tt and ss_cold, in about 60 % of
  the time): not settled at ff_hot, where code 15's halves differed by 0.66 % in all ten mismatch
  samples of that CI, which gave no carries figure there; back to 1 us.

## CI: still over its 7200 s after KLU and the reordered rows
Run: CI of commit 19b1edd; then trials on the pd deck cut to 5 us at tt (four side by side,
ngspice's `rusage all`) and `signoff sim` of the benches named below.
- Failed: CI stopped the run at 7200 s, during `signoff run signoff/bugosc.toml`.
- Cause: the rows' runs fill the eight cores for about 100 minutes (among them 19 whole-macro
  runs of macro, rewake, poweron and pd, each 10-27 us of the running macro at reltol 1e-4), and
  the planted fault trim_bit_order then runs the model bench at three corners, two at a time,
  each a chain of three stages of decks. The time step at reltol 1e-4 is set by the truncation
  error of the small charges, whose floor is reltol times chgtol: 46167 time points in the 5 us
  trial, 32865 at reltol 3e-4, 24407 at reltol 1e-4 with chgtol 1e-13; trtol 20 or 50 left them
  at 46167.
- Fix: the model bench runs its ring and code decks in two parts each and the corner's own-point
  decks beside the row point's (two stages instead of three; the same tables and figures at tt,
  and qual_bench's fit the same parameters); mirror_dc runs under KLU (the same figures in all
  90 runs but two in the sixth digit); macro, rewake and poweron run their settled window and
  run 3 at chgtol 1e-13 beside reltol 1e-4, which puts the charges' floor back at the default's
  1e-17 C while each solution is still held to 1e-4: run 3 of the macro bench took 38934 time
  points at tt against 69329, and at the four corners gave the same wake-up within 3 ns, no
  glitch, period errors within 0.05 points and currents within 0.2 % (`signoff sim` of macro,
  nominal; rewake and poweron were first run with it in CI). The pd bench keeps chgtol at its
  default: under 1e-13 its row's figure moved by at most 1.4 %, but the current 0.5 us after en
  fell read up to 24 % lower.
- Tried and dropped: the trapezoidal rule in macro, rewake, poweron and carries. It took a
  quarter fewer time points in run 3 of the whole macro with the same wake-up (within 2 ns) and
  no glitch at the four corners, but the carries windows did not settle under it (halves
  0.25-0.48 % apart in 7 of 30 mismatch runs, against at most 0.10 % under Gear, and frequencies
  up to 0.2 % off Gear's), and poweron's gated periods at tt drifted from 125.5 to 124.93 ns
  after the filter went in, against a settled 125.56 ns (Gear: 125.56 throughout). Saving only
  a few nodes in pd and carries: 3.5 and 2 % less time.

## CI: a local .ci/run of commit 7de99ca on course for about 115 minutes
Run: `.ci/run` in a fresh clone of commit 7de99ca with an empty HOME, stopped 41 minutes into
signoff's rows; `signoff sim` of macro, rewake, poweron, pd and carries at tt (nominal, five side
by side, with ngspice's `rusage all` after each transient in copies of the decks); the same
search deck run as one, four and eight copies side by side.
- Failed: at 41 minutes the rows had reached pd (started at 33 minutes) and the macro bench's
  four corners (25 minutes), and none of the project's own rows had begun. From the finished runs
  (coverage 2.7 minutes a run, mirror_dc 0.66, carries 4.2, drift 4, jitter 4.8, refstart 2.5)
  and the trials, the rows were estimated at about 700 run-minutes, and the whole run at about
  115 minutes with the planted faults and the build.
- Cause: the work itself, not the machine's sharing: eight copies of one deck side by side took
  103-120 s each against 105 s alone. A whole-macro transient of 3400 equations costs about 4 ms
  a Newton iteration, three quarters of it the devices' load; the macro bench at tt took 1236 s
  (the search 250 s, the settled window 85 s, run 3 900 s with 51361 time points, a quarter of
  them rejected), pd 1180 s (70207 time points at the default chgtol). The search ran four
  windows where two or three do, and signoff starts the runs in the order of the rows, so the
  project's own long runs start last.
- Fix: the search keeps each code's frequency once run and walks one code at a time to a
  bracket of 8.00 MHz (2-3 windows instead of 4, the same codes at the four corners); pd runs at
  chgtol 1e-13 beside reltol 1e-4 (its row within 1.4 % of the default's at each corner; the
  mean 0.5-0.6 us after en fell, printed by the deck and in no row, README or datasheet, reads
  1.30 uA at ss_cold against 1.71 uA at the default chgtol, so it is a rough figure);
  `make test` runs signoff with half as many runs again as cores, so the last long runs share the
  cores instead of running on alone.
- Tried and dropped: a step cap of 2 ns (tran's TMAX) in the carries windows, where a third or
  more of the points sat at the 1 ns cap: the frequencies came out 0.2-0.8 % higher at tt,
  ss_cold and ff_hot, so the cap is part of their accuracy. chgtol 3e-13 in the macro bench's
  run 2 and run 3 (20 % fewer time points): a false glitch and a period error of 50-55 % at tt
  and ff_hot, against none and 0.29 / 1.03 % at 1e-13. Device evaluation on four OpenMP threads
  (`set num_threads=4`) ran one search deck 2.5 times as fast alone, but with every core busy
  it adds no throughput; the decks keep one thread.
- Result: `.ci/run` in a fresh clone of commit f075769 (these three fixes) with an empty HOME
  took 100 minutes (`time make test`: 6001 s; rows 4877 s, planted faults 963 s), within CI's
  7200 s; every row passed, with the same 8 MHz codes, period errors within 0.05 points and
  currents within 1.4 % of those of CI of commit 96ed145.
