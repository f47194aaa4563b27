// ============================================================================
// thesk_seq_tb.sv                Self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module thesk_seq_tb;

  localparam int  RST_CYCLES   = 10;
  localparam int  READY_CYCLES = 32;
  localparam int  SYNC_STAGES  = 2;
  localparam int  RST_EDGE     = SYNC_STAGES + RST_CYCLES;
  localparam int  READY_EDGE   = RST_EDGE + READY_CYCLES;
  localparam int  HOLD_EDGES   = 100;

  // CLK at 2 MHz
  localparam real HALF         = 250.0;
  localparam real PERIOD       = 2.0 * HALF;

  // release offsets before a rising edge, in ns
  localparam real OFFSETS [4]  = '{0.01, 1.0, HALF, PERIOD - 0.01};

  logic clk     = 1'b0;
  logic pd      = 1'b1;
  bit   running = 1'b0;
  logic rst;
  logic ready;

  thesk_seq #(
    .RST_CYCLES   (RST_CYCLES),
    .READY_CYCLES (READY_CYCLES)
  ) dut (
    .clk   (clk),
    .pd    (pd),
    .rst   (rst),
    .ready (ready)
  );

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------
  // The clock toggles every half period while running and otherwise holds
  // its level, so a stop at either level is a plain flag.
  initial forever begin
    #(HALF);
    if (running) clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Output monitors
  // --------------------------------------------------------------------------
  int      edges         = 0;
  int      mark          = 0;
  int      rst_changes   = 0;
  int      ready_changes = 0;
  int      rst_edge      = -1;
  int      ready_edge    = -1;
  bit      watching      = 1'b0;
  realtime edge_time     = -1.0;
  realtime pd_time       = -1.0;
  realtime rst_rise      = -1.0;
  realtime ready_fall    = -1.0;

  always @(posedge clk) begin
    edges     = edges + 1;
    edge_time = $realtime;
  end

  always @(posedge pd) pd_time = $realtime;

  always @(rst) begin
    rst_changes = rst_changes + 1;
    rst_edge    = edges - mark;
    if (rst) rst_rise = $realtime;
    if (watching && $realtime != edge_time && $realtime != pd_time)
      note($sformatf("RST changed at %0.2f ns, on no CLK edge or PD assertion", $realtime));
  end

  always @(ready) begin
    ready_changes = ready_changes + 1;
    ready_edge    = edges - mark;
    if (!ready) ready_fall = $realtime;
    if (watching && $realtime != edge_time && $realtime != pd_time)
      note($sformatf("READY changed at %0.2f ns, on no CLK edge or PD assertion", $realtime));
  end

  // --------------------------------------------------------------------------
  // Check bookkeeping
  // --------------------------------------------------------------------------
  int    failures = 0;
  int    checks   = 0;
  string problem  = "";
  int    extra    = 0;

  // Only the first problem of a check is printed, with a count of the rest.
  function automatic void note(input string text);
    if (problem == "") problem = text;
    else               extra   = extra + 1;
  endfunction

  task automatic report(input string name, input string seen);
    checks = checks + 1;
    if (problem == "") begin
      $display("check %s pass %s", name, seen);
    end else begin
      failures = failures + 1;
      if (extra > 0) $display("check %s fail %s (and %0d more)", name, problem, extra);
      else           $display("check %s fail %s", name, problem);
    end
    problem = "";
    extra   = 0;
  endtask

  // Counts output changes and CLK edges from here on
  task automatic restart_count();
    mark          = edges;
    rst_changes   = 0;
    ready_changes = 0;
    rst_edge      = -1;
    ready_edge    = -1;
  endtask

  // --------------------------------------------------------------------------
  // Stimulus steps
  // --------------------------------------------------------------------------
  // PD asserted away from any edge, with the outputs checked 1 ns later
  task automatic assert_pd(input string when);
    bit was_low;
    bit was_ready;
    was_low   = !rst;
    was_ready = ready;
    pd = 1'b1;
    #1;
    if (rst !== 1'b1)   note($sformatf("RST low 1 ns after PD rose %s", when));
    if (ready !== 1'b0) note($sformatf("READY high 1 ns after PD rose %s", when));
    if (was_low && rst_rise != pd_time)
      note($sformatf("RST rose %0.2f ns after PD %s", rst_rise - pd_time, when));
    if (was_ready && ready_fall != pd_time)
      note($sformatf("READY fell %0.2f ns after PD %s", ready_fall - pd_time, when));
  endtask

  // PD released an offset before the next rising CLK edge
  task automatic release_before_edge(input real offset);
    @(posedge clk);
    #(PERIOD - offset);
    pd = 1'b0;
    restart_count();
  endtask

  // PD released in the low phase, clear of both edges
  task automatic release_low();
    @(negedge clk);
    #(HALF / 2.5);
    pd = 1'b0;
    restart_count();
  endtask

  // Holds PD high over a few edges, then releases it in the low phase
  task automatic power_down(input int cycles);
    if (!pd) assert_pd("before a wake-up");
    repeat (cycles) @(posedge clk);
    #1;
    if (rst !== 1'b1 || ready !== 1'b0)
      note($sformatf("RST %0b and READY %0b while PD was held high", rst, ready));
    release_low();
  endtask

  // One RST fall on its edge and one READY rise on its edge after the mark,
  // both held for HOLD_EDGES more edges
  task automatic expect_wakeup(input string after);
    repeat (READY_EDGE + HOLD_EDGES) @(posedge clk);
    #1;
    if (rst_changes != 1)
      note($sformatf("RST changed %0d times %s (one fall on edge %0d expected)",
                     rst_changes, after, RST_EDGE));
    else if (rst_edge != RST_EDGE)
      note($sformatf("RST fell on edge %0d %s (edge %0d expected)",
                     rst_edge, after, RST_EDGE));
    if (ready_changes != 1)
      note($sformatf("READY changed %0d times %s (one rise on edge %0d expected)",
                     ready_changes, after, READY_EDGE));
    else if (ready_edge != READY_EDGE)
      note($sformatf("READY rose on edge %0d %s (edge %0d expected)",
                     ready_edge, after, READY_EDGE));
    if (rst !== 1'b0 || ready !== 1'b1)
      note($sformatf("RST %0b and READY %0b %0d edges after READY was due",
                     rst, ready, HOLD_EDGES));
  endtask

  // Runs the clock up to a given edge after the mark, then to its low phase
  // A 100 ns PD pulse early in a low phase, so that no edge sees PD high,
  // then a full count
  task automatic short_pd_pulse(input string when);
    int edges_before;

    #(HALF / 5.0);
    edges_before = edges;
    assert_pd({"as a pulse ", when});
    #99;
    pd = 1'b0;
    restart_count();
    if (edges != edges_before) note("a CLK edge fell inside the PD pulse");
    expect_wakeup({"after a 100 ns PD pulse ", when});
  endtask

  // PD asserted and released while the clock stands still at level, then
  // a full count once the clock runs again
  task automatic stopped_release(input string level);
    running = 1'b0;
    #1000;
    assert_pd({"with the clock stopped ", level});
    #2000;
    pd = 1'b0;
    restart_count();
    #50000;
    if (rst_changes != 0 || ready_changes != 0 || rst !== 1'b1 || ready !== 1'b0)
      note($sformatf("RST %0b and READY %0b, %0d and %0d changes, 50 us after a release with no clock",
                     rst, ready, rst_changes, ready_changes));
    restart_count();
    running = 1'b1;
    expect_wakeup({"after the clock returned from ", level});
  endtask

  task automatic run_to_edge(input int edge_number);
    while (edges - mark < edge_number) @(posedge clk);
    @(negedge clk);
  endtask

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------
  // Every check counts edges of a clock that the testbench drives, so a run
  // ends in about 1 ms. One that does not is a fault of the testbench.
  initial begin
    #5ms;
    $fatal(1, "run still going at 5 ms after %0d checks", checks);
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 2, " ns", 0);

    // Power-up from random register states
    // The seed sets every register, so the state is printed before PD's
    // first event can clear it.
    $display("initial state sync %0d count %0d rst %0d ready %0d",
             dut.sync, dut.count, dut.rst, dut.ready);
    running = 1'b1;
    @(posedge clk);
    #1;
    if (rst !== 1'b1 || ready !== 1'b0)
      note($sformatf("RST %0b and READY %0b after the first CLK edge with PD high", rst, ready));
    watching = 1'b1;
    power_down(3);
    expect_wakeup("after the first release");
    report("random_initial_state",
           "RST high and READY low by the first CLK edge, then a normal wake-up");

    // Normal wake-up
    power_down(4);
    expect_wakeup("after release");
    report("normal_wakeup",
           $sformatf("RST fell on edge %0d and READY rose on edge %0d, both held %0d edges",
                     rst_edge, ready_edge, HOLD_EDGES));

    // READY's edge count from releases close to an edge
    // A release that misses the synchroniser moves READY by whole edges, so
    // every offset must give exactly the same edge.
    foreach (OFFSETS[i]) begin
      assert_pd("before a timed release");
      repeat (3) @(posedge clk);
      release_before_edge(OFFSETS[i]);
      expect_wakeup($sformatf("after a release %0.2f ns before an edge", OFFSETS[i]));
    end
    report("ready_edge_count",
           $sformatf("READY on edge %0d after releases 0.01, 1, 250 and 499.99 ns before an edge",
                     READY_EDGE));

    // PD one cycle before the terminal count
    power_down(2);
    run_to_edge(READY_EDGE - 1);
    #(HALF / 2.5);
    assert_pd("one cycle before the terminal count");
    restart_count();
    repeat (4) @(posedge clk);
    #1;
    if (ready_changes != 0 || ready !== 1'b0)
      note("READY rose with PD asserted one cycle before the terminal count");
    release_low();
    expect_wakeup("after PD one cycle before the terminal count");

    power_down(2);
    run_to_edge(READY_EDGE - 1);
    #(HALF - 0.01);
    assert_pd("0.01 ns before the terminal edge");
    restart_count();
    repeat (4) @(posedge clk);
    #1;
    if (ready_changes != 0 || ready !== 1'b0)
      note("READY rose with PD asserted 0.01 ns before the terminal edge");
    release_low();
    expect_wakeup("after PD just before the terminal edge");
    report("pd_before_terminal",
           "READY stayed low, RST rose with PD, and the next release counted from zero");

    // PD pulse between clock edges
    // 100 ns in the low phase, so that no edge sees PD high
    power_down(2);
    run_to_edge(RST_EDGE + 8);
    short_pd_pulse("during the count");

    run_to_edge(READY_EDGE + 4);
    short_pd_pulse("with READY high");
    report("short_pd_pulse",
           "RST rose and READY fell with each 100 ns pulse, then a full count from zero");

    // Stopped clock
    // The clock is first stopped low with READY high, then stopped high
    // during the count. PD is asserted and released with the clock stopped,
    // and the count starts on the first edge after the clock returns.
    @(negedge clk);
    stopped_release("low");

    power_down(2);
    run_to_edge(RST_EDGE + 8);
    @(posedge clk);
    stopped_release("high");
    report("stopped_clock",
           "PD acted at once with no clock, nothing moved for 50 us, then a full count");

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
