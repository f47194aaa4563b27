// ============================================================================
// thesk_seq.sv                   Wake-up sequencer and cutoff tuning
// ============================================================================

module thesk_seq #(
  parameter int RST_CYCLES       = 10,
  parameter int READY_CYCLES     = 32,
  parameter int SETTLE_CYCLES    = 8,
  parameter int INTEGRATE_CYCLES = 4
) (
  input  logic       clk,
  input  logic       pd,
  // auto is a C++ keyword, which Verilator renames in its model and warns
  // of under -Wall
  /* verilator lint_off SYMRSVDWORD */
  input  logic       auto,
  /* verilator lint_on SYMRSVDWORD */
  input  logic       fast,
  output logic       rst,
  output logic       ready,
  output logic       tune,
  output logic       trst,
  output logic       tclk,
  output logic [3:0] code
);

  localparam int TRIAL_CYCLES = INTEGRATE_CYCLES + 2;
  localparam int LAST         = RST_CYCLES + READY_CYCLES;
  localparam int WIDTH        = $clog2(LAST + 1);
  localparam int STEP_WIDTH   = $clog2(TRIAL_CYCLES + 1);

  localparam logic [WIDTH-1:0] RST_END    = WIDTH'(RST_CYCLES - 1);
  localparam logic [WIDTH-1:0] READY_END  = WIDTH'(LAST - 1);
  localparam logic [WIDTH-1:0] TUNE_START = WIDTH'(SETTLE_CYCLES - 1);

  // The code rests at mid-range, the first trial's value, so that the banks
  // with AUTO high wake up near their tuned value.
  localparam logic [3:0] IDLE_CODE = 4'b1000;

  localparam logic [STEP_WIDTH-1:0] RESET_STEP    = STEP_WIDTH'(1);
  localparam logic [STEP_WIDTH-1:0] COMPARE_STEP  = STEP_WIDTH'(TRIAL_CYCLES - 1);
  localparam logic [STEP_WIDTH-1:0] DECISION_STEP = STEP_WIDTH'(TRIAL_CYCLES);

  logic [1:0]            sync;
  logic                  auto_mode;
  logic                  counting;
  logic [WIDTH-1:0]      count;
  logic [STEP_WIDTH-1:0] step;
  logic [3:0]            trial;

  // --------------------------------------------------------------------------
  // PD release synchroniser
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  // AUTO is static. It is taken on every edge up to the one on which sync[1]
  // rises and then held, so a change while the filter is awake waits for the
  // next wake-up.
  always_ff @(posedge clk or posedge pd)
    if (pd)           auto_mode <= 1'b0;
    else if (!sync[1]) auto_mode <= auto;

  // --------------------------------------------------------------------------
  // Cycle count, RST and READY
  // --------------------------------------------------------------------------
  // PD's release reaches these registers and the tuning registers below
  // unsynchronised. That is safe because they hold their reset values until
  // sync[1] rises two edges later, so a recovery or removal miss on them
  // changes nothing.
  assign counting = sync[1] && !ready;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      count <= '0;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else if (counting) begin
      count <= count + 1'b1;
      if (count == RST_END)   rst   <= 1'b0;
      if (count == READY_END) ready <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Successive approximation
  // --------------------------------------------------------------------------
  // trial is one-hot on the bit under trial, most significant first, and
  // step numbers the edges of that trial from 1.
  //
  // The trials run while the freed integrators settle, and the banks follow
  // each trial's code, so the last unit switched in moves the nodes by at
  // most a 1 pF share of their charge. The count stops at READY, so the
  // last decision must come before READY_END (count 31 against 41).
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      tune  <= 1'b0;
      trst  <= 1'b1;
      tclk  <= 1'b0;
      code  <= IDLE_CODE;
      trial <= '0;
      step  <= '0;
    end else if (counting && auto_mode) begin
      // The replica's bias lines and common-mode loop settle with the
      // filter's, so the tuner is enabled on the first counted edge and the
      // first trial waits for the settling time.
      if (count == '0) tune <= 1'b1;

      if (trial == '0) begin
        if (count == TUNE_START) begin
          trst  <= 1'b1;
          code  <= 4'b1000;
          trial <= 4'b1000;
          step  <= RESET_STEP;
        end
      end else if (step == DECISION_STEP) begin
        // A fast replica keeps its bit, so the next trial adds capacitance
        code  <= (fast ? code : code & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        tclk  <= 1'b0;
        trst  <= 1'b1;
        step  <= RESET_STEP;
        if (trial[0]) tune <= 1'b0;
      end else begin
        if (step == RESET_STEP)   trst <= 1'b0;
        if (step == COMPARE_STEP) tclk <= 1'b1;
        step <= step + 1'b1;
      end
    end

endmodule
