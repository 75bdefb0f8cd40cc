# bugosc design failures

One entry a failure met while designing: what failed, its cause, its fix. Newest last.

## Qualifier: pd glitched low in the first cycles of a run
- Failed: pd (power-down to the analog blocks) fell for one cycle when en fell within the first
  three ring cycles of a run.
- Cause: the pd flop started in the 'parked' state and was cleared on a synchronous edge.
- Fix: pd_q is set only after s1_ok (the synchroniser's first stage holds a real sample of en),
  and clears synchronously only on a confirmed restart.

## Qualifier: a restart before the bias fell left pd stuck high
- Failed: with pd_q clearing only after bias_ok fell, an en that came back after pd rose but
  before the mirror stopped left pd_q high; the next stop would park the analog blocks with the
  output gate open (the runt of design review R3).
- Cause: the only clear of pd_q was the asynchronous one from NOT bias_ok.
- Fix: pd_q also clears on a synchronised restart (s1 and run_s both high).

## d_cosim demo: unknown subcircuit special_nfet_01v8
- Failed: the kit clock gate sky130_fd_sc_hd__dlclkp_1 did not elaborate in a hand run.
- Cause: its netlist uses the special_nfet_01v8 models, which a hand-made corner header lacked.
- Fix: benches take the models from signoff's header (the kit's whole corner, specialised cells
  included); hand runs include the special FET files too.

## d_cosim demo: a 23 us run took 346 s
- Failed: the first demo transient ran for six minutes.
- Cause: `tran 20p` caps the time step at 20 ps (1.1 million points).
- Fix: `tran 1n` (0.5 ns in the benches) and ngspice's own step control: 10 s.

## Verilated library named '.so'
- Failed: `ngspice vlnggen` wrote a library called `.so`.
- Cause: it names its output after the first `*.v` argument only; the sources are `*.sv`.
- Fix: the make rule copies the single library it finds to bugosc_qual_cosim.so.

## Trim search picked code 60 for 8 MHz
- Failed: the macro bench's first search at tt measured code 63 at 5.6 MHz right after code 0,
  estimated past the range, and then chose code 60 (12.7 MHz).
- Cause: every window after a code step was read 0.3 us after the step, while the mirror's gate
  line recovers from the charge that the units' source switches move with a time constant of
  about 0.6 us (C of the line over the input diode's gm): the frequency had not settled.
- Fix: 2.5 us of settling after every code step (the start-up window keeps its own time), and a
  first estimate from code 24 alone with the design's law f ~ (32 + code), so the search never
  steps from 0 to 63. tests/test_trim_windows.py covers the search; the benches print each
  window's code and frequency.

## Control-language results lost after the next analysis
- Failed: results computed after one transient (the 8 MHz code, a settled current) read as
  missing after the next one.
- Cause: in ngspice's control language a new vector goes into the current plot, which the next
  analysis replaces; only the constants plot is seen from every plot.
- Fix: each bench and trim_windows.ctl make every vector that must outlive an analysis before the
  first analysis (in the constants plot), and read measurements into short-lived names first.

## Icarus: unknown reported on a known vector
- Failed: a throwaway reset check in Icarus 13 reported unknown outputs on fully known values.
- Cause: `$isunknown` in Icarus 13 returned 1 on a known vector.
- Fix: use the reduction `(^vec) === 1'bx` in the reset test (the test comes with the logic's
  bench).
