// ============================================================================
// thesk_seq_cosim.sv             Vector ports of thesk_seq for d_cosim
// ============================================================================

// vlnggen orders scalar ports by its own rule, so the sequencer is seen
// through one input and one output vector. The first node of a d_cosim port
// list is the most significant bit, so the instance is written
// [pd clk] [ready ~rst_n].

module thesk_seq_cosim (
  input  logic [1:0] in,
  output logic [1:0] out
);

  logic rst;
  logic ready;

  thesk_seq sequencer (
    .clk   (in[0]),
    .pd    (in[1]),
    .rst   (rst),
    .ready (ready)
  );

  // Bit order
  //   in[1]  pd       out[1]  ready
  //   in[0]  clk      out[0]  rst_n
  //
  // RST leaves inverted. Verilator starts every bit at zero and d_cosim sends
  // nothing before the first input event, so the operating point sees
  // out = 2'b00, which then reads as RST high and READY low, the power-down
  // state.
  assign out = {ready, ~rst};

endmodule
