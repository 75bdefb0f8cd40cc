// bugosc_qual: wake-up qualifier of the bugosc ring oscillator macro.
// Ports: en_b bias_ok clk_ring cnt_clk -> gate_en clk_ok pd cnt_en filt.
// Wake-up from bias_ok: 2 synchroniser edges + 16 counted edges + half a cycle of the output
// clock gate = about 18.5 clk_ring cycles.  pd = en_b & (pd_q | ~bias_ok).
// filt (open the bypass of the core's vbp filter, putting the filter in) rises on the 31st
// counted edge, 15 cycles after clk_ok, and falls with gate_en when the run stops.
// Hand-written.
//
// Clocks.  clk_ring is the free-running ring clock; cnt_clk is clk_ring through the counter's
// kit clock gate (sky130_fd_sc_hd__dlclkp_1, GATE = cnt_en), so the counter draws nothing once
// clk_ok is up.  The gates' latches are transparent while CLK is low: a GATE change made by a
// flop just after a rising edge acts from the next rising edge, and gated pulses stay whole.
//
// The bias filter.  While the bypass is closed the filter node follows the vbp diode with the
// node's own time constant (its capacitance over the diode's gm, a few tenths of a us); opened,
// whatever is left is frozen and relaxes with the filter's RC (tens of us).  So the bypass opens
// only once the node has settled to about 0.2 % in frequency terms (design review D2): 15 cycles
// after clk_ok.  The counter counts on to 31 for it and then stops, so the counter clock still
// runs only during the wake-up.
//
// Skew between the two clocks.  cnt_clk arrives one clock-gate delay after clk_ring (in the
// d_cosim transient it is a separate, later event, and the Verilated flops have no clock-to-Q).
// So the counter reads nothing of the clk_ring domain that can change on an edge on which the
// counter is clocked: it reads only run_gen, which toggles on the edge where run_s rises, and
// cnt_en is 0 for that edge (cnt_en is 1 only once s1 was 1, so run_s is already 1).  The
// clk_ring domain reads the counter before the counter's own edge.  Either order of the two
// clock edges gives the same count.
//
// Reset.  The only asynchronous clear is ~bias_ok (the mirror conducts).  At its release every
// flop but s1 and s1_ok has D equal to its reset value, so a release close to a clk_ring edge
// upsets none of them; s1_ok (1 once s1 holds a sample of en_b) synchronises the release for
// the park decision.
//
// Stop.  run_s falling clears gate_en and clk_ok on that clk_ring edge (never from en_b
// directly, so the gate's latch sees no change in its setup window).  pd_q rises one edge later,
// after a whole low phase has latched the output gate shut, or on the edge where run_s falls if
// the gate was never open.  pd falls with en_b at once.
//
// pd_q falls only by the clear (bias_ok low; pd is then held by ~bias_ok), or when a run restarts
// while pd_q is still high because bias_ok never fell (en back within the analog blocks' turn-off
// time): the restarted run must find pd_q low, else its stop would park the blocks with the gate
// open.  So pd falls while en_b is high only on that restart edge, when en_b rose again less
// than a cycle before it and the ring still made the edge although pd had clamped it, or when
// bias_ok rises while en_b is high, which parked blocks do not do.
//
// s1 is read by the control flops as well as run_s (gate_en must fall on the edge where run_s
// falls): it has a whole clk_ring period, about 125 ns, to settle before they sample it.
//
// filt = open_q & filt_q, the second combinational output.  filt_q (counter domain) rises on the
// 31st counted edge and is cleared on the first counted edge of a run; open_q is 0 whenever
// filt_q can change by that clear (a new run's first counted edge comes before its 16th), and
// open_q falls on a stop while filt_q holds: the two never change together, so filt does not
// glitch.  It falls on the edge where run_s falls, one edge before pd_q rises.
//
// Flops on the ungated clock: s1, run_s, s1_ok, run_gen, cnt_en, open_q, pd_q (7); on cnt_clk:
// cnt[4:0], cnt_gen, filt_q (7), stopped once filt is up.

module bugosc_qual (
    input  logic en_b,      // 1 = stop (en through the kit inv_1); asynchronous to clk_ring
    input  logic bias_ok,   // 1 once the mirror conducts; 0 clears every flop
    input  logic clk_ring,  // ring clock, ungated, about 8 MHz
    input  logic cnt_clk,   // clk_ring through the counter clock gate (GATE = cnt_en)
    output logic gate_en,   // GATE of the output clock gate (dlclkp_1 on clk_ring)
    output logic clk_ok,    // 1 once 16 edges are counted and the output is ungated
    output logic pd,        // power-down to the analog blocks, 1 = parked
    output logic cnt_en,    // GATE of the counter clock gate
    output logic filt       // 1 = the vbp filter's bypass open (filter in), 0 = bypassed
);

  localparam int unsigned CountW = 5;
  localparam logic [CountW-1:0] CountLast = 5'd15;  // value before the 16th counted edge
  localparam logic [CountW-1:0] FiltLast  = 5'd30;  // value before the 31st counted edge
  localparam logic [CountW-1:0] CountFull = 5'd31;  // saturates here

  // ---- clk_ring domain (ungated) ----
  logic s1;        // synchroniser, first stage: ~en_b, settles within the cycle
  logic run_s;     // synchronised ~en_b
  logic s1_ok;     // 1 once s1 holds a sample of en_b taken with bias_ok high
  logic run_gen;   // toggles on the edge where run_s rises: marks a new run for the counter
  logic pd_q;      // 1 = park the analog blocks (stop sequenced)
  logic open_q;    // gate_en and clk_ok: one flop, as they rise and fall together and each
                   // flop on the ungated clock costs about 0.18 uA (41 fJ a cycle, tt Liberty)

  // ---- cnt_clk domain (gated) ----
  logic [CountW-1:0] cnt;  // saturating count of cnt_clk rising edges in this run
  logic              cnt_gen;  // run_gen of the run that cnt counts
  logic              filt_q;   // 1 once this run's 31st edge is counted

  // The count belongs to this run once the counter has seen its first edge of it.
  logic cnt_valid;
  logic cnt_last;   // the 16th counted edge is the next clk_ring edge
  assign cnt_valid = (cnt_gen == run_gen);
  assign cnt_last  = cnt_valid & (cnt == CountLast);

  // Synchroniser for en_b, held clear while the mirror is off.
  always_ff @(posedge clk_ring or negedge bias_ok) begin
    if (!bias_ok) begin
      s1    <= 1'b0;
      run_s <= 1'b0;
      s1_ok <= 1'b0;
    end else begin
      s1    <= ~en_b;
      run_s <= s1;
      s1_ok <= 1'b1;
    end
  end

  // Control flops on the ungated clock.
  always_ff @(posedge clk_ring or negedge bias_ok) begin
    if (!bias_ok) begin
      run_gen <= 1'b0;
      cnt_en  <= 1'b0;
      open_q  <= 1'b0;
      pd_q    <= 1'b0;
    end else begin
      // New run: the edge where run_s rises (s1 already 1).
      run_gen <= run_gen ^ (s1 & ~run_s);
      // Counter clock on from the edge where run_s rises (first counted edge: the next one)
      // until the edge that is the 31st counted one; a stale count from a stopped run
      // (cnt_valid = 0) never stops it.
      cnt_en  <= s1 & (~run_s | ~cnt_valid | (cnt < FiltLast));
      // Gate open on the 16th counted edge; shut on the edge where run_s falls.
      open_q  <= s1 & (open_q | (run_s & cnt_last));
      // Park once the request is off (s1 low, sampled with bias_ok high) and the gate has been
      // shut since the previous edge; a confirmed restart (s1 and run_s high) unparks.
      pd_q    <= ~open_q & ((s1_ok & ~s1) | (pd_q & ~(s1 & run_s)));
    end
  end

  // Counter on the gated clock.  The first edge of a new run loads 1 (counts from 0 again,
  // also after a stop and restart without power-down) and clears filt_q; then it counts up and
  // saturates, and filt_q rises with the 31st edge.
  always_ff @(posedge cnt_clk or negedge bias_ok) begin
    if (!bias_ok) begin
      cnt     <= '0;
      cnt_gen <= 1'b0;
      filt_q  <= 1'b0;
    end else if (cnt_gen != run_gen) begin
      cnt     <= 5'd1;
      cnt_gen <= run_gen;
      filt_q  <= 1'b0;
    end else if (cnt != CountFull) begin
      cnt    <= cnt + 5'd1;
      filt_q <= (cnt == FiltLast);
    end
  end

  assign gate_en = open_q;
  assign clk_ok  = open_q;
  assign filt    = open_q & filt_q;
  // pd, the other combinational output: follows en_b at once while the mirror is off (bias_ok = 0,
  // the ring may not run), so pd stays high in power-down while the flops are held clear.
  assign pd = en_b & (pd_q | ~bias_ok);

endmodule
