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
     - macro bench at tt prints the transistor part and the logic estimate apart.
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
       whole macro and writes doc/enfall.md, its glitch count a figure.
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
