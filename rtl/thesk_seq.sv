// ============================================================================
// thesk_seq.sv                   Wake-up sequencer for RST and READY
// ============================================================================

module thesk_seq #(
  parameter int RST_CYCLES   = 10,
  parameter int READY_CYCLES = 32
) (
  input  logic clk,
  input  logic pd,
  output logic rst,
  output logic ready
);

  localparam int LAST  = RST_CYCLES + READY_CYCLES;
  localparam int WIDTH = $clog2(LAST + 1);

  localparam logic [WIDTH-1:0] RST_END   = WIDTH'(RST_CYCLES - 1);
  localparam logic [WIDTH-1:0] READY_END = WIDTH'(LAST - 1);

  logic [1:0]       sync;
  logic [WIDTH-1:0] count;

  // --------------------------------------------------------------------------
  // PD release synchroniser
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  // --------------------------------------------------------------------------
  // Cycle count and outputs
  // --------------------------------------------------------------------------
  // PD's release reaches these registers unsynchronised. That is safe because
  // they hold their reset values until sync[1] rises two edges later, so a
  // recovery or removal miss on them changes nothing.
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      count <= '0;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else if (sync[1] && !ready) begin
      count <= count + 1'b1;
      if (count == RST_END)   rst   <= 1'b0;
      if (count == READY_END) ready <= 1'b1;
    end

endmodule
