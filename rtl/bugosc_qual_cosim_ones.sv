// bugosc_qual_cosim_ones: bugosc_qual_cosim with every flop of the qualifier at 1 at time 0, for
// the power-on bench (benches/poweron.sp) only: the worst power-up state (gate open, clk_ok up,
// counter full, parked).  The product library (rtl/cosim.mk) and the RTL have no preset.
// Ports as bugosc_qual_cosim (din[3:0] -> dout[4:0], MSB first in a d_cosim instance).
// Built by rtl/preset.mk, which also fails the build if a flop of rtl/bugosc_qual.sv (a name
// assigned with <=) is missing below; a name below that the RTL no longer has fails Verilator.
// Hand-written.
//
// The clear at time 0.  The kit's dfrtp_1 clears while RESET_B is low (a level), so a flop that
// powers up at 1 with bias_ok low is at 0 as soon as it works.  A Verilated always_ff with
// "negedge bias_ok" runs only on an edge, and bias_ok is low from time 0 in a supply ramp: no
// edge, so a preset would stay for ever (two-state simulation; a four-state one sees x to 0).
// So the qualifier's bias_ok starts at 1 (a variable initialiser, set before any process runs)
// and follows din[1] from the first evaluation: a falling edge at time 0 whenever din[1] is low
// then, as the kit's flop sees its level.  With din[1] high at time 0 the preset holds until
// bias_ok falls or the flops are clocked.

module bugosc_qual_cosim_ones (
    input  logic [3:0] din,   // {clk_ring, cnt_clk, bias_ok, en_b}
    output logic [4:0] dout   // {gate_en, clk_ok, pd, cnt_en, filt}
);

  // Written by its initialiser and by always_comb, on purpose (the edge above): both waivers.
  /* verilator lint_off MULTIDRIVEN */
  /* verilator lint_off PROCASSINIT */
  logic bias_ok_q = 1'b1;  // bias_ok as the qualifier sees it: 1 before time 0, then din[1]
  always_comb bias_ok_q = din[1];
  /* verilator lint_on PROCASSINIT */
  /* verilator lint_on MULTIDRIVEN */

  bugosc_qual_cosim u_cosim (
      .din ({din[3:2], bias_ok_q, din[0]}),
      .dout(dout)
  );

  // Every flop of bugosc_qual at 1 (all bits), before the first evaluation.
  initial begin
    u_cosim.u_qual.s1      = 1'b1;
    u_cosim.u_qual.run_s   = 1'b1;
    u_cosim.u_qual.s1_ok   = 1'b1;
    u_cosim.u_qual.run_gen = 1'b1;
    u_cosim.u_qual.cnt_en  = 1'b1;
    u_cosim.u_qual.open_q  = 1'b1;
    u_cosim.u_qual.pd_q    = 1'b1;
    u_cosim.u_qual.cnt     = '1;
    u_cosim.u_qual.cnt_gen = 1'b1;
    u_cosim.u_qual.filt_q  = 1'b1;
  end

endmodule
