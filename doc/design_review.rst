bugosc design review
====================

The plan (architecture, revision 2) was reviewed before design work by reviewers with no part in
it, working from the requirements and the plan alone; a second reading of the plan added the cases
S1-S4. Each row: the failing case as found, its severity, the fix or the reason for none, and the
test or run that covers it now, or the part that brings it. Rows S1-S4 were taken up with the
first whole circuit; where a case is still open it is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - Jitter from .noise of a stage's node voltage integrates over its R_out C pole, not one
       transition: 15 times the shot-limited figure, and decades of spread for a 0.1 mV trip
       error.
     - serious
     - Read the stage's noise current with its output forced at mid-rail, and take
       sigma_t^2 = S_i t_d / (2 I_s^2) a transition, t_d and I_s from the running ring.
     - tests/test_jitter_post.py (a white noise current into 40 fF against a direct simulation
       within 10 %, a factor of 2 caught); the jitter bench prints the stage and bias terms.
   * - R2
     - Each node swings rail to rail at I_s, so f goes as 1/VDD (+11/-9 %); a reference in
       moderate inversion then breaks the 40 % drift band at 85 C, 1.62 V.
     - serious
     - Reference pair deep in weak inversion; supply budget +/-11 %.
     - drift bench: f, the mirror current and f/i at the four box corners, every process corner.
   * - R3
     - Power-down entry cut a runt on the clock gate's output when en fell while clk_ring was
       high; the restorer's inner node floated.
     - serious
     - The qualifier sequences the stop (gate_en cleared on a ring edge, pd one whole cycle
       later); the restorer clamps its input and inner node.
     - macro bench: en falls in a high and in a low phase of clk_ring, then wakes again;
       wakeup_glitches counts short pulses over the whole run.
   * - R4
     - Trim step: unit mismatch sized for the first step only; the minor carries fail at
       ss_cold two runs in three.
     - serious
     - Units of about 30 um2 (W/L 1.5/20), sigma_u under 2.2 % at ss_cold.
     - mirror_dc bench, 30 samples a corner: the largest step, its code, and the first step.
   * - R5
     - The bias-chain term of the jitter (flicker of the reference pair and diodes, fully
       correlated over the stages) was budgeted at a third of its size.
     - serious
     - Budget 150 ps for the bias term; gate area of the reference pair and vbn diode at least
       80 um2; the RC filter is the stretch option.
     - jitter bench: .noise of the bias lines, weighted by the starve devices' gm/I, integrated
       from 1 kHz to f/2 (the bias term), printed apart from the stage term.
   * - R6
     - Power-on with en held high left the qualifier in random state (reset only from en).
     - serious
     - Reset is NOT bias_ok; bias_ok reads 0 until the mirror conducts (see S2).
     - Icarus reset test comes with the logic's bench and is on signoff/pending; the refstart
       ramp case runs the supply ramp with enable high.
   * - R7
     - Wake-up at ss_cold: the gate line charged by iref alone takes 1.6-5.7 us.
     - serious
     - The plan's beta helper; replaced by a start-up precharge (see S3).
     - refstart bench (mirror current settling from enable and after a supply ramp, every
       corner); macro wakeup row.
   * - R8
     - Active current read low: d_cosim draws nothing, the flops' clock power and clk_ring's
       load were missing.
     - serious
     - The qualifier stops its counter clock after the count; clk_ring carries the flops' clock
       pins (Liberty estimate) and the kit clock gates; the figure adds the logic's Liberty
       energy, printed apart.
     - macro bench at tt prints the transistor part and the logic estimate apart; the
       qual_flow bench prints the routed qualifier's report_power at 8 MHz, at OpenSTA's
       default activities and in the steady state (inputs held, counter clock gate shut), set
       beside the estimate in the README.
   * - R9
     - Power-down: the gate line discharged through its diode gave a 1/t current; the
       restorer's inner node floated into an inverter at ff_hot.
     - serious
     - Gate line clamped to vssa; restorer input and inner node clamped; every node parked.
     - pd bench at every corner: mean vdda current 2-3 us after en falls, and at 0.5 us.
   * - R10
     - All planned faults aimed at coverage and power-down; none moved the model.
     - minor
     - Four faults, each with its part: the trim miswire with the mirror now; the model's,
       the layout's and the logic's with those parts.
     - signoff faults check (trim-bit fault now); the other three on signoff/pending.
   * - S1
     - Clearing gate_en asynchronously when en falls can hit the clock gate's latch in its
       setup window and cut a runt; pd then clamps a pulse already passed.
     - serious
     - en goes through a 2-flop synchroniser on clk_ring; gate_en is cleared on a ring edge
       and pd rises one whole cycle later; only NOT bias_ok clears asynchronously.
     - macro bench stop cases; `make enfall` sweeps en's fall across a clk_ring edge on the
       whole macro and writes doc/enfall.md, its glitch count a figure: 0 at each of 13 offsets
       from -3.0 to +3.0 ns (tt, core extracted; the run was started at commit 93be591).
   * - S2
     - bias_ok read 1 before the mirror conducts (its pull-up was biased by the mirror), so a
       power-on with en high got no reset; the sense node floated in power-down.
     - serious
     - The sense node rests at 0 V, the power-on state: copies of a small sense diode (fed by two
       mirror units) pull it up against an NMOS string that conducts with no bias, behind a
       keeper; power-on capacitors and a skewed inverter hold it low through a supply ramp; in
       power-down it is clamped to vssa. (A bias-free PMOS pull-up, as first suggested, still
       read 1 through a ramp: its node starts at 0 V with the supply.)
     - core hand runs (10 us ramp with no reference current: bias_ok 0 from vdda = 0.9 V, 1.06 V
       at ss_cold, until the mirror conducts); the whole macro's power-on from every flop and
       latch at 1 (poweron bench, rows poweron_glitches and poweron_periods, every locked
       corner); the Icarus reset test of the logic alone is on signoff/pending.
   * - S3
     - The beta-helper loop had about 5 degrees of phase margin and rang at 2 MHz for 7 us.
     - serious
     - Plain diode input; a start-up precharge that injects only while bias_ok is 0, once a
       wake-up. The precharge overshoots and the line then settles with C/gm of the input diode;
       gm = iref/(n Ut), so the reference gives 2 uA into 40 input units (unit current kept).
     - refstart bench (mirror current settling from enable and after a supply ramp, overshoot
       printed); macro wakeup_periods row (every gated period within 2 % of final).
   * - S4
     - Binding rows would not run on the extracted core once it is drawn.
     - serious
     - When the core is drawn, every transistor bench in signoff/bugosc.toml takes the extracted
       bugosc_core from the same CI run (its layout key), not only signoff/core.toml.
     - signoff/bugosc.toml gives bugosc_core its layout key: every bench there simulates the
       core extracted (capacitance) from build/gds/bugosc_core.gds of the same run;
       signoff/core.toml checks its DRC, LVS and extraction.

The first whole circuit (schematic, three corners) was reviewed as at a design review (C1-C8),
and the plan's revision 3 that answers it was read once more (D1-D5). Each row: the failing case
as found, its severity, the fix or the measured reason for none, and the test or run that covers
it. Figures name their run; "extracted" means bugosc_core extracted from its drawn layout with
the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - C1
     - Jitter estimate: all ten transitions weighted equally, though the rising ramps set the
       period; the bias lines counted twice; the starve devices' flicker and the restorer's
       edges missing.
     - serious
     - benches/jitter_post.py weights each side by its measured share of the period (nudges of
       each stage's starve devices in a transient of the running ring) and each bias line by its
       measured period sensitivity (vbp, then vbn, nudged); the stage's noise is taken with the
       bias lines held; the restorer's two edges and the starve devices' own flicker are added;
       the deck prints res_high_po_flicker_modelled = 0 (the kit's poly resistor has no flicker
       model).
     - tests/test_jitter_post.py (known answers where one side alone sets the period, swapped
       shares caught, a factor of 2 caught); `make jitter-xcheck` wrote doc/jitter_crosscheck.md
       (transient with seeded noise currents, 506 periods, against the estimate: 1.04; tt,
       schematic, before the filter's fast charge was removed).
   * - C2
     - Power-on with en high: clk_ring could sit high while the output clock gate's latch
       powered up at 1, so clk_out rose before clk_ok.
     - serious
     - clk_ring held low while bias_ok is 0 (the restorer); clk_out held low while bias_ok is 0
       too (the output buffer's first stage is a NAND with bias_ok: a runt of 0.2 V at vdda
       0.69 V was seen without it, doc/failures.md).
     - poweron bench (whole macro, 10 us ramp with en high, every flop and both latches at 1):
       rows poweron_glitches and poweron_periods at the four locked corners; the Icarus reset
       test of the logic alone is on signoff/pending.
   * - C3
     - Jitter at -40 C, 1.98 V (ss): 290 ps against 250.
     - serious
     - Corner ss_cold_hi locked; the RC filter on the starve PMOS gates (vbpf: 8 series NMOS
       0.5/20, six 10x10 PMOS capacitors, a bypass closed during the wake-up and opened by the
       qualifier's filt 15 cycles after clk_ok).
     - jitter row at ss_cold_hi: 132.5 ps (`signoff sim signoff/bugosc.toml jitter --corner
       ss_cold_hi`, extracted core); `make sweep-jitter-box` writes doc/jitter_box.md, the worst
       point of the supply and temperature box at each process corner.
   * - C4
     - Wake-up at ff, high passives, 85 C: the first gated period 2.6-3.1 % short; the
       precharge's overshoot ran the first cycles up to 6.7 times fast.
     - serious
     - bias_ok waits for a settling detector on the gate line (six copies of the mirror unit
       against the reference's I2: four left the ff, 85 C, 1.62 V, high R and C crossing at
       3.28 %), so the count starts once the overshoot is gone; the precharge stops on its own
       signal (see D3).
     - macro bench at the locked corners (wakeup_periods) and at the crossings (`make
       crossings`, doc/crossings.md); with six copies, `signoff sim
       signoff/sweeps/crossings.toml macro --corner ff_highrc_lo` gave 0.988 % there and
       `signoff sim signoff/bugosc.toml macro --corner ss_cold_hi` a 4.30 us wake-up (core
       extracted, with the final sense of C5; doc/failures.md).
   * - C5
     - Supply ramp with en high at ss_cold: mirror current settled 5.29 us after the ramp in 2
       samples of 5; bias_ok rose before the reference ran.
     - serious
     - bias_ok armed by the reference's own current (iok) as well as by the mirror's; the
       precharge holds the line until both have risen. iok is clamped to vssa while the
       reference's start-up node is high, so that the ramp coupled into the rx string can't
       arm it before the reference runs (at ss_cold it did, and the ramp case took 5.76 us);
       the strong precharge stops on sx, a weak branch holds the line until pdn, and sx
       latches only once the reference runs (doc/failures.md: four attempts).
     - ref_start_enable and ref_start_ramp (5 samples, tt, locked) and the same rows nominal at
       every corner (ref_start_*_corners): `signoff sim signoff/bugosc.toml refstart -j 3`
       (core extracted) gave ramp 0.61-1.16 us over the tt samples and at most 1.99 us
       (ss_cold) over the corners; the poweron rows (C2) stay within 0.33-0.82 % at the four
       corners (CI of commit c6c2b81, core extracted).
   * - C6
     - CI time: the carries bench was 60 % of CI's CPU.
     - minor
     - Every trim window starts from the operating point with its code (2.25 times less CPU a
       code); mirror_dc by a DC sweep of the code (a third of its CPU); the start-up cases at a
       5 ns step ceiling (a fifth).
     - CI time and each bench's CPU in the closing note of each run.
   * - C7
     - At ff, 85 C, 1.62 V the active current is 20.6 uA and f_out 10.6 MHz: no row broken, but
       a user meets it.
     - minor
     - doc/datasheet.md states current and frequency over the range, each figure with its
       run and corner (doc/datasheet_fill.py fills it from a signoff run).
     - macro bench at the crossings (doc/crossings.md).
   * - C8
     - The macro bench's first wake followed 0.73 us of power-down, not a long sleep.
     - minor
     - The bench starts with en low and wakes at 3 us; it prints pd_before_wake_us and
       park_dev_mv (the parked bias and ring nodes' largest distance from their rails).
     - macro bench: 2.92 us of power-down, nodes within 0.30 mV of their rails at tt
       (`signoff sim signoff/bugosc.toml macro --corner tt`, extracted core).
   * - D1
     - The filter's capacitor pulled from vdda by idac alone would make the wake-up 5.4-9 us at
       ss_cold_hi; a self-limiting fast charge was asked for.
     - serious
     - A fast charge (a PMOS stack like the diode against two mirror units) was built and
       removed: its units carry the precharge's overshoot, so it ran far past the level (8 %
       period error at tt). Without it the precharge's overshoot of idac itself pulls the
       filter's node down within about 0.5 us, and bias_ok waits for the line to settle.
     - macro bench in CI (commit aeff2bf, core extracted): wake 2.63-3.83 us at the locked
       corners, 3.75-3.88 us over three mismatch samples at ss_cold_hi; gated periods within
       0.38-1.38 %; doc/failures.md.
   * - D2
     - Opening the bypass early freezes the filter node's residual; the bench took "final" from
       a tail still relaxing.
     - serious
     - filt rises 15 cycles after clk_ok; the macro bench's final period comes from a separate
       settled run (every bias line at its DC solution).
     - macro bench prints filt_res_open_uv (the filter node against the settled diode level at
       each opening): 3.5-8.9 uV at tt and ss_cold_hi (`signoff sim signoff/bugosc.toml macro
       --corner tt,ss_cold_hi`, schematic core).
   * - D3
     - bias_ok held low until the overshoot is gone deadlocks: the precharge runs while bias_ok
       is 0.
     - serious
     - The precharge stops on pdn (the mirror conducts and the reference runs), not on bias_ok;
       bias_ok = pdn AND the settling detector.
     - macro bench at every locked corner and crossing; refstart rows.
   * - D4
     - On a supply ramp the precharge alone set bias_ok before the reference ran, and the count
       ran on a collapsing bias; no bench ramped the whole macro.
     - serious
     - bias_ok armed by the reference's own current (iok); the whole-macro ramp is the poweron
       bench, its periods judged.
     - poweron rows at the four locked corners (0 glitches, periods within 0.30-0.82 % in CI,
       commit aeff2bf); ref_start_ramp rows.
   * - D5
     - The vbn leg fed from the unfiltered vbp brought the bias noise back through vbn.
     - minor
     - The vbn leg's PMOS (MPL) takes vbpf.
     - jitter bench's terms at ss_cold_hi: bias_white 80.2 ps, bias_flicker 48.8 ps, stage 91.9
       ps, total 132.5 ps (extracted core).
   * - D6
     - A power-down of 25-40 ns left the reference off at ss_cold; en's return brought no clock.
     - serious
     - MPU drives the start-up node high until a copy of pg carries current.
     - rewake rows at the four locked corners.
