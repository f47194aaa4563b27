// ============================================================================
// thesk_seq_reset_tb.sv          Sequencer reset from unknown register states
// ============================================================================

`timescale 1ns / 1ps

module thesk_seq_reset_tb;

  localparam real HALF      = 250.0;
  localparam real FAST_HALF = 650.0;
  localparam real STEP      = 10.0;
  localparam real OFFSET    = 3.0;
  localparam real END_TIME  = 80000.0;

  // Five sequencers start from X, each with its own clock, PD and AUTO:
  //   0  clock running, PD asserted at 1.3 us, AUTO high
  //   1  clock stopped low, PD asserted at 1.3 us, AUTO high
  //   2  clock stopped high, PD asserted at 1.3 us, AUTO high
  //   3  clock running, PD and AUTO unknown until PD rises with the supply
  //      at 1 ns, AUTO high
  //   4  clock running, PD asserted at 1.3 us, AUTO low
  // Every PD is released at 3.1 us, asserted again at 40 us and released at
  // 41 us, so that both stopped cases also see a release with no clock and
  // the running cases finish two wake-ups, tuned where AUTO is high. FAST
  // toggles slower than CLK so that the trials take both answers.
  localparam int CASES = 5;

  logic             tick = 1'b0;
  logic             fast = 1'b0;
  logic [CASES-1:0] pd;
  logic [CASES-1:0] auto;
  wire  [CASES-1:0] clk = {tick, tick, 1'b1, 1'b0, tick};
  wire  [CASES-1:0] rst;
  wire  [CASES-1:0] ready;
  wire  [CASES-1:0] tune;
  wire  [CASES-1:0] trst;
  wire  [CASES-1:0] tclk;
  wire  [3:0]       code [CASES];

  always #(HALF)      tick = ~tick;
  always #(FAST_HALF) fast = ~fast;

  // --------------------------------------------------------------------------
  // PD and AUTO
  // --------------------------------------------------------------------------
  initial begin
    pd   = 5'b0x000;
    auto = 5'b0x111;
    #1      pd = 5'b01000;
            auto = 5'b01111;
    #1299   pd = 5'b11111;
    #1800   pd = 5'b00000;
    #36900  pd = 5'b11111;
    #1000   pd = 5'b00000;
  end

  // --------------------------------------------------------------------------
  // Sequencers and sampling
  // --------------------------------------------------------------------------
  // Samples fall 3 ns after a multiple of 10 ns, clear of every CLK, FAST and
  // PD event. Unknown outputs before PD are counted apart, because they show
  // that the registers did start unknown. An unknown register after PD is
  // counted even where no output shows it yet.
  bit    [CASES-1:0] seen_pd = '0;
  int                samples           [CASES];
  int                unknown           [CASES];
  int                early             [CASES];
  int                unknown_registers [CASES];
  string             names [CASES] = '{"clock_running", "clock_stopped_low",
                                       "clock_stopped_high", "pd_at_power_up",
                                       "auto_low"};

  for (genvar i = 0; i < CASES; i++) begin : sequencer
    thesk_seq dut (
      .clk   (clk[i]),
      .pd    (pd[i]),
      .auto  (auto[i]),
      .fast  (fast),
      .rst   (rst[i]),
      .ready (ready[i]),
      .tune  (tune[i]),
      .trst  (trst[i]),
      .tclk  (tclk[i]),
      .code  (code[i])
    );

    initial begin
      samples[i]           = 0;
      unknown[i]           = 0;
      early[i]             = 0;
      unknown_registers[i] = 0;

      #(OFFSET);
      while ($realtime < END_TIME) begin
        if (pd[i] === 1'b1) seen_pd[i] = 1'b1;
        if (seen_pd[i]) begin
          samples[i] = samples[i] + 1;
          if ($isunknown(rst[i]))   unknown[i] = unknown[i] + 1;
          if ($isunknown(ready[i])) unknown[i] = unknown[i] + 1;
          if ($isunknown(tune[i]))  unknown[i] = unknown[i] + 1;
          if ($isunknown(trst[i]))  unknown[i] = unknown[i] + 1;
          if ($isunknown(tclk[i]))  unknown[i] = unknown[i] + 1;
          if ($isunknown(code[i]))  unknown[i] = unknown[i] + 1;
          if ($isunknown({dut.sync, dut.auto_mode, dut.count, dut.step, dut.trial}))
            unknown_registers[i] = unknown_registers[i] + 1;
        end else if ($isunknown({rst[i], ready[i], tune[i], trst[i], tclk[i], code[i]})) begin
          early[i] = early[i] + 1;
        end
        #(STEP);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Summary
  // --------------------------------------------------------------------------
  initial begin
    int total;
    #(END_TIME + STEP);
    total = 0;
    for (int i = 0; i < CASES; i++) begin
      $display("case %s samples %0d unknown %0d unknown_before_pd %0d unknown_registers %0d",
               names[i], samples[i], unknown[i], early[i], unknown_registers[i]);
      total = total + unknown[i];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
