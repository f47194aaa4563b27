// ============================================================================
// thesk_seq_reset_tb.sv          Sequencer reset from unknown register states
// ============================================================================

`timescale 1ns / 1ps

module thesk_seq_reset_tb;

  localparam real HALF     = 250.0;
  localparam real STEP     = 10.0;
  localparam real OFFSET   = 3.0;
  localparam real END_TIME = 60000.0;

  // Four sequencers start from X, each with its own clock and PD:
  //   0  clock running, PD asserted at 1.3 us
  //   1  clock stopped low, PD asserted at 1.3 us
  //   2  clock stopped high, PD asserted at 1.3 us
  //   3  clock running, PD unknown until it rises with the supply at 1 ns
  // Every PD is released at 3.1 us, asserted again at 40 us and released at
  // 41 us, so that both stopped cases also see a release with no clock.
  localparam int CASES = 4;

  logic             tick = 1'b0;
  logic [CASES-1:0] pd;
  wire  [CASES-1:0] clk = {tick, 1'b1, 1'b0, tick};
  wire  [CASES-1:0] rst;
  wire  [CASES-1:0] ready;

  for (genvar i = 0; i < CASES; i++) begin : sequencer
    thesk_seq dut (
      .clk   (clk[i]),
      .pd    (pd[i]),
      .rst   (rst[i]),
      .ready (ready[i])
    );
  end

  always #(HALF) tick = ~tick;

  // --------------------------------------------------------------------------
  // PD
  // --------------------------------------------------------------------------
  initial begin
    pd = 4'bx000;
    #1      pd = 4'b1000;
    #1299   pd = 4'b1111;
    #1800   pd = 4'b0000;
    #36900  pd = 4'b1111;
    #1000   pd = 4'b0000;
  end

  // --------------------------------------------------------------------------
  // Sampling
  // --------------------------------------------------------------------------
  // Samples fall 3 ns after a multiple of 10 ns, clear of every CLK and PD
  // event. Unknown values before PD are counted apart, because they show that
  // the registers did start unknown.
  bit    [CASES-1:0] seen_pd  = '0;
  int                samples  [CASES];
  int                unknown  [CASES];
  int                early    [CASES];
  string             names    [CASES] = '{"clock_running", "clock_stopped_low",
                                          "clock_stopped_high", "pd_at_power_up"};

  initial begin
    int total;
    for (int i = 0; i < CASES; i++) begin
      samples[i] = 0;
      unknown[i] = 0;
      early[i]   = 0;
    end

    #(OFFSET);
    while ($realtime < END_TIME) begin
      for (int i = 0; i < CASES; i++) begin
        if (pd[i] === 1'b1) seen_pd[i] = 1'b1;
        if (seen_pd[i]) begin
          samples[i] = samples[i] + 1;
          if ($isunknown(rst[i]))   unknown[i] = unknown[i] + 1;
          if ($isunknown(ready[i])) unknown[i] = unknown[i] + 1;
        end else if ($isunknown({rst[i], ready[i]})) begin
          early[i] = early[i] + 1;
        end
      end
      #(STEP);
    end

    total = 0;
    for (int i = 0; i < CASES; i++) begin
      $display("case %s samples %0d unknown %0d unknown_before_pd %0d",
               names[i], samples[i], unknown[i], early[i]);
      total = total + unknown[i];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
