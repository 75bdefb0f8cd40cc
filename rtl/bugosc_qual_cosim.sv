// bugosc_qual_cosim: bugosc_qual with one input vector and one output vector, for ngspice's
// d_cosim code model under Verilator (Verilator's wrapper reorders named ports).
// Ports: din[3:0] -> dout[4:0].
//   din[3] = clk_ring   din[2] = cnt_clk   din[1] = bias_ok   din[0] = en_b
//   dout[4] = gate_en   dout[3] = clk_ok   dout[2] = pd       dout[1] = cnt_en   dout[0] = filt
// In a d_cosim instance the brackets list each vector MSB first:
//   aqual [clk_ring cnt_clk bias_ok en_b] [gate_en clk_ok pd cnt_en filt] qual_model
// Hand-written.

module bugosc_qual_cosim (
    input  logic [3:0] din,   // {clk_ring, cnt_clk, bias_ok, en_b}
    output logic [4:0] dout   // {gate_en, clk_ok, pd, cnt_en, filt}
);

  bugosc_qual u_qual (
      .en_b    (din[0]),
      .bias_ok (din[1]),
      .cnt_clk (din[2]),
      .clk_ring(din[3]),
      .gate_en (dout[4]),
      .clk_ok  (dout[3]),
      .pd      (dout[2]),
      .cnt_en  (dout[1]),
      .filt    (dout[0])
  );

endmodule
