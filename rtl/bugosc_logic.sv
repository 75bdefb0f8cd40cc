// bugosc_logic: the wake-up qualifier with its two kit clock gates; the block the OpenROAD
// flow hardens on sky130_fd_sc_hd.
// Ports: en_b bias_ok clk_ring -> gclk clk_ok pd filt.
// gclk = clk_ring & (gate_en latched while clk_ring is low): whole pulses only.
// Hand-written.
//
// Counter gate: CLK = clk_ring, GATE = cnt_en, GCLK = cnt_clk (the counter stops once clk_ok).
// Output gate:  CLK = clk_ring, GATE = gate_en, GCLK = gclk (into the output buffer).

module bugosc_logic (
    input  logic en_b,      // 1 = stop (en through the kit inv_1)
    input  logic bias_ok,   // 1 once the mirror conducts
    input  logic clk_ring,  // ring clock, ungated
    output logic gclk,      // gated clock to bugosc_outbuf
    output logic clk_ok,    // 1 once 16 edges are counted and gclk runs
    output logic pd,        // power-down to the analog blocks, 1 = parked
    output logic filt       // 1 = the core's vbp filter in (its bypass open)
);

  logic gate_en;
  logic cnt_en;
  logic cnt_clk;

  bugosc_qual u_qual (
      .en_b    (en_b),
      .bias_ok (bias_ok),
      .clk_ring(clk_ring),
      .cnt_clk (cnt_clk),
      .gate_en (gate_en),
      .clk_ok  (clk_ok),
      .pd      (pd),
      .cnt_en  (cnt_en),
      .filt    (filt)
  );

  sky130_fd_sc_hd__dlclkp_1 u_cnt_gate (
      .CLK (clk_ring),
      .GATE(cnt_en),
      .GCLK(cnt_clk)
  );

  sky130_fd_sc_hd__dlclkp_1 u_out_gate (
      .CLK (clk_ring),
      .GATE(gate_en),
      .GCLK(gclk)
  );

endmodule
