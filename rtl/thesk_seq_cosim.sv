// ============================================================================
// thesk_seq_cosim.sv             Vector ports of thesk_seq for d_cosim
// ============================================================================

// vlnggen orders scalar ports by its own rule, so the sequencer is seen
// through one input and one output vector. The first node of a d_cosim port
// list is the most significant bit, so the instance is written
// [pd clk auto fast] [ready ~rst tune ~trst tclk ~code3 code2 code1 code0].

module thesk_seq_cosim (
  input  logic [3:0] in,
  output logic [8:0] out
);

  logic       rst;
  logic       ready;
  logic       tune;
  logic       trst;
  logic       tclk;
  logic [3:0] code;

  thesk_seq sequencer (
    .clk   (in[2]),
    .pd    (in[3]),
    .auto  (in[1]),
    .fast  (in[0]),
    .rst   (rst),
    .ready (ready),
    .tune  (tune),
    .trst  (trst),
    .tclk  (tclk),
    .code  (code)
  );

  // Bit order
  //   in[3]  pd       out[8]    ready
  //   in[2]  clk      out[7]    rst_n
  //   in[1]  auto     out[6]    tune
  //   in[0]  fast     out[5]    trst_n
  //                   out[4]    tclk
  //                   out[3]    code[3]_n
  //                   out[2:0]  code[2:0]
  //
  // RST, TRST and the code's top bit leave inverted. Verilator starts every
  // bit at zero and d_cosim sends nothing before the first input event, so
  // the operating point sees out = 0, which then reads as the power-down
  // state: RST and TRST high, the code at its idle 8, everything else low.
  assign out = {ready, ~rst, tune, ~trst, tclk, ~code[3], code[2:0]};

endmodule
