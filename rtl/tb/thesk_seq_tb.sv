// ============================================================================
// thesk_seq_tb.sv                Self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module thesk_seq_tb;

  localparam int  RST_CYCLES       = 10;
  localparam int  READY_CYCLES     = 32;
  localparam int  SETTLE_CYCLES    = 8;
  localparam int  INTEGRATE_CYCLES = 4;
  localparam int  SYNC_STAGES      = 2;
  localparam int  BITS             = 4;
  localparam int  TRIAL_CYCLES     = INTEGRATE_CYCLES + 2;
  localparam int  RST_EDGE         = SYNC_STAGES + RST_CYCLES;
  localparam int  READY_EDGE       = RST_EDGE + READY_CYCLES;
  localparam int  ENABLE_EDGE      = SYNC_STAGES + 1;
  localparam logic [3:0] IDLE_CODE = 4'b1000;
  localparam int  TUNE_EDGE        = SYNC_STAGES + SETTLE_CYCLES;
  localparam int  TUNED_EDGE       = TUNE_EDGE + BITS * TRIAL_CYCLES;
  localparam int  HOLD_EDGES       = 100;

  // CLK at 2 MHz
  localparam real HALF             = 250.0;
  localparam real PERIOD           = 2.0 * HALF;

  // release offsets before a rising edge, in ns
  localparam real OFFSETS [4]      = '{0.01, 1.0, HALF, PERIOD - 0.01};

  // comparator decision time after TCLK rises, and FAST's toggle period
  // while it is driven as noise
  localparam real DECISION_DELAY   = 40.0;
  localparam real NOISE_STEP       = 37.0;

  logic       clk     = 1'b0;
  logic       pd      = 1'b1;
  logic       auto    = 1'b0;
  bit         running = 1'b0;
  logic       fast;
  logic       rst;
  logic       ready;
  logic       tune;
  logic       trst;
  logic       tclk;
  logic [3:0] code;

  thesk_seq #(
    .RST_CYCLES       (RST_CYCLES),
    .READY_CYCLES     (READY_CYCLES),
    .SETTLE_CYCLES    (SETTLE_CYCLES),
    .INTEGRATE_CYCLES (INTEGRATE_CYCLES)
  ) dut (
    .clk   (clk),
    .pd    (pd),
    .auto  (auto),
    .fast  (fast),
    .rst   (rst),
    .ready (ready),
    .tune  (tune),
    .trst  (trst),
    .tclk  (tclk),
    .code  (code)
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
  // Comparator model
  // --------------------------------------------------------------------------
  // answers holds the decision of each bit's trial. FAST carries it from
  // DECISION_DELAY after TCLK rises until 1 ns after TCLK falls, and its
  // inverse for the rest of a tuning, so a sample on any edge but the
  // decision edge takes the wrong answer. It is low while TUNE is low.
  logic [3:0] answers  = '0;
  int         pulses   = 0;
  logic       decision = 1'b0;
  bit         noisy    = 1'b0;
  logic       noise    = 1'b0;

  function automatic logic answer(input int trial);
    return (trial >= 0 && trial < BITS) ? answers[BITS - 1 - trial] : 1'b0;
  endfunction

  always @(posedge tclk) pulses = pulses + 1;

  always @(tune or tclk) begin
    if (tclk) #(DECISION_DELAY);
    else      #1;
    if (!tune)     decision = 1'b0;
    else if (tclk) decision = answer(pulses - 1);
    else           decision = ~answer(pulses);
  end

  initial forever begin
    #(NOISE_STEP);
    noise = ~noise;
  end

  assign fast = noisy ? noise : decision;

  // --------------------------------------------------------------------------
  // Output monitors
  // --------------------------------------------------------------------------
  // Each output keeps a trace of its changes since the mark, as edge:value,
  // with the edge counted from the mark.
  localparam int OUTPUTS   = 6;
  localparam int RST_OUT   = 0;
  localparam int READY_OUT = 1;
  localparam int TUNE_OUT  = 2;
  localparam int TRST_OUT  = 3;
  localparam int TCLK_OUT  = 4;
  localparam int CODE_OUT  = 5;

  string   names [OUTPUTS] = '{"RST", "READY", "TUNE", "TRST", "TCLK", "CODE"};
  string   trace [OUTPUTS];
  int      edges           = 0;
  int      mark            = 0;
  bit      watching        = 1'b0;
  realtime edge_time       = -1.0;
  realtime pd_time         = -1.0;

  always @(posedge clk) begin
    edges     = edges + 1;
    edge_time = $realtime;
  end

  always @(posedge pd) pd_time = $realtime;

  function automatic void log_change(input int output_index, input logic [3:0] value);
    trace[output_index] = {trace[output_index], $sformatf(" %0d:%0h", edges - mark, value)};
    if (watching && $realtime != edge_time && $realtime != pd_time)
      note($sformatf("%s changed at %0.2f ns, on no CLK edge or PD assertion",
                     names[output_index], $realtime));
  endfunction

  always @(rst)   log_change(RST_OUT,   {3'b0, rst});
  always @(ready) log_change(READY_OUT, {3'b0, ready});
  always @(tune)  log_change(TUNE_OUT,  {3'b0, tune});
  always @(trst)  log_change(TRST_OUT,  {3'b0, trst});
  always @(tclk)  log_change(TCLK_OUT,  {3'b0, tclk});
  always @(code)  log_change(CODE_OUT,  code);

  // --------------------------------------------------------------------------
  // Expected outputs
  // --------------------------------------------------------------------------
  // The value of an output after a given edge from PD's release, taken from
  // the edge numbers of the interface. Edge 0 is the power-down state.
  function automatic logic [3:0] expected_value(input int output_index, input bit tuned,
                                                input logic [3:0] pattern, input int edge_number);
    int         trial;
    int         step;
    bit         tuning;
    logic [3:0] upper;

    if (!tuned) begin
      case (output_index)
        RST_OUT:   return {3'b0, edge_number < RST_EDGE};
        READY_OUT: return {3'b0, edge_number >= READY_EDGE};
        TRST_OUT:  return 4'd1;
        CODE_OUT:  return IDLE_CODE;
        default:   return 4'd0;
      endcase
    end

    tuning = edge_number >= TUNE_EDGE && edge_number < TUNED_EDGE;
    trial  = tuning ? (edge_number - TUNE_EDGE) / TRIAL_CYCLES : 0;
    step   = tuning ? (edge_number - TUNE_EDGE) % TRIAL_CYCLES + 1 : 0;
    upper  = 4'b1111 << (BITS - trial);

    case (output_index)
      RST_OUT:   return {3'b0, edge_number < RST_EDGE};
      READY_OUT: return {3'b0, edge_number >= READY_EDGE};
      TUNE_OUT:  return {3'b0, edge_number >= ENABLE_EDGE && edge_number < TUNED_EDGE};
      TRST_OUT:  return {3'b0, !(tuning && step >= 2)};
      TCLK_OUT:  return {3'b0, tuning && step == TRIAL_CYCLES};
      default: begin
        if (edge_number < TUNE_EDGE)       return IDLE_CODE;
        if (edge_number >= TUNED_EDGE)     return pattern;
        return (pattern & upper) | (4'b1000 >> trial);
      end
    endcase
  endfunction

  // Expected trace of one output up to a given edge
  function automatic string expected_trace(input int output_index, input bit tuned,
                                           input logic [3:0] pattern, input int last_edge);
    string      text;
    logic [3:0] previous;
    logic [3:0] current;

    text     = "";
    previous = expected_value(output_index, tuned, pattern, 0);
    for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
      current = expected_value(output_index, tuned, pattern, edge_number);
      if (current != previous) text = {text, $sformatf(" %0d:%0h", edge_number, current)};
      previous = current;
    end
    return text;
  endfunction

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

  // Counts output changes, CLK edges and TCLK pulses from here on
  task automatic restart_count();
    mark   = edges;
    pulses = 0;
    foreach (trace[i]) trace[i] = "";
  endtask

  // Every trace against the interface up to a given edge
  task automatic compare_traces(input bit tuned, input logic [3:0] pattern,
                                input int last_edge, input string after);
    string wanted;
    for (int i = 0; i < OUTPUTS; i++) begin
      wanted = expected_trace(i, tuned, pattern, last_edge);
      if (trace[i] != wanted)
        note($sformatf("%s changed on edges {%s } %s ({%s } expected)",
                       names[i], trace[i], after, wanted));
    end
  endtask

  function automatic string outputs_text();
    return $sformatf("RST %0b READY %0b TUNE %0b TRST %0b TCLK %0b CODE %0h",
                     rst, ready, tune, trst, tclk, code);
  endfunction

  function automatic bit outputs_cleared();
    return rst === 1'b1 && ready === 1'b0 && tune === 1'b0 && trst === 1'b1 &&
           tclk === 1'b0 && code === IDLE_CODE;
  endfunction

  function automatic bit registers_cleared();
    return outputs_cleared() && dut.sync === 2'b00 && dut.auto_mode === 1'b0 &&
           dut.count === '0 && dut.step === '0 && dut.trial === 4'd0;
  endfunction

  // --------------------------------------------------------------------------
  // Stimulus steps
  // --------------------------------------------------------------------------
  // PD asserted away from any edge, with the outputs checked 1 ns later
  task automatic assert_pd(input string when);
    pd = 1'b1;
    #1;
    if (!outputs_cleared())
      note($sformatf("%s 1 ns after PD rose %s", outputs_text(), when));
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
    if (!outputs_cleared())
      note($sformatf("%s while PD was held high", outputs_text()));
    release_low();
  endtask

  // Runs to HOLD_EDGES past READY's edge, then compares every trace and the
  // final outputs with the interface
  task automatic expect_wakeup(input bit tuned, input logic [3:0] pattern,
                               input string after);
    int last_edge;
    last_edge = READY_EDGE + HOLD_EDGES;
    wait (edges - mark >= last_edge);
    #1;
    compare_traces(tuned, pattern, last_edge, after);
    if (rst !== 1'b0 || ready !== 1'b1 || tune !== 1'b0 || trst !== 1'b1 ||
        tclk !== 1'b0 || code !== (tuned ? pattern : IDLE_CODE))
      note($sformatf("%s %0d edges after READY was due %s", outputs_text(), HOLD_EDGES, after));
  endtask

  // Runs the clock up to a given edge after the mark, then to its low phase
  task automatic run_to_edge(input int edge_number);
    wait (edges - mark >= edge_number);
    @(negedge clk);
  endtask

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
    expect_wakeup(1'b0, 4'd0, {"after a 100 ns PD pulse ", when});
  endtask

  // PD asserted and released while the clock stands still at level, then
  // a full count once the clock runs again
  task automatic stopped_release(input string level, input bit tuned,
                                 input logic [3:0] pattern);
    running = 1'b0;
    #1000;
    assert_pd({"with the clock stopped ", level});
    #2000;
    pd = 1'b0;
    restart_count();
    #50000;
    compare_traces(1'b0, 4'd0, 0, {"in 50 us after a release with no clock ", level});
    if (!outputs_cleared())
      note($sformatf("%s 50 us after a release with no clock %s", outputs_text(), level));
    restart_count();
    running = 1'b1;
    expect_wakeup(tuned, pattern, {"after the clock returned from ", level});
  endtask

  // Stops the clock where it stands for 50 us, in which nothing may move
  task automatic hold_stopped(input string level);
    string frozen [OUTPUTS];
    running = 1'b0;
    #1;
    foreach (frozen[i]) frozen[i] = trace[i];
    #50000;
    foreach (frozen[i])
      if (trace[i] != frozen[i])
        note($sformatf("%s moved with the clock stopped %s", names[i], level));
    if (ready !== 1'b0 || tune !== 1'b1)
      note($sformatf("%s with the clock stopped %s", outputs_text(), level));
  endtask

  // --------------------------------------------------------------------------
  // Watchdog
  // --------------------------------------------------------------------------
  // Every check counts edges of a clock that the testbench drives, so a run
  // ends in about 5 ms. One that does not is a fault of the testbench.
  initial begin
    #20ms;
    $fatal(1, "run still going at 20 ms after %0d checks", checks);
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  initial begin
    int         runs;
    int         codes_seen;

    $timeformat(-9, 2, " ns", 0);

    // Power-up from random register states
    // The seed sets every register, so the state is printed before PD's
    // first event can clear it.
    $display("initial state sync %0d auto %0d count %0d step %0d trial %0d rst %0d ready %0d tune %0d trst %0d tclk %0d code %0d",
             dut.sync, dut.auto_mode, dut.count, dut.step, dut.trial, dut.rst, dut.ready,
             dut.tune, dut.trst, dut.tclk, dut.code);
    running = 1'b1;
    @(posedge clk);
    #1;
    if (!registers_cleared())
      note($sformatf("%s after the first CLK edge with PD high", outputs_text()));
    watching = 1'b1;
    power_down(3);
    expect_wakeup(1'b0, 4'd0, "after the first release");
    report("random_initial_state",
           "every register cleared by the first CLK edge, then a normal wake-up");

    // Normal wake-up
    power_down(4);
    expect_wakeup(1'b0, 4'd0, "after release");
    report("normal_wakeup",
           $sformatf("RST fell on edge %0d and READY rose on edge %0d, both held %0d edges",
                     RST_EDGE, READY_EDGE, HOLD_EDGES));

    // READY's edge count from releases close to an edge
    // A release that misses the synchroniser moves READY by whole edges, so
    // every offset must give exactly the same edge.
    foreach (OFFSETS[i]) begin
      assert_pd("before a timed release");
      repeat (3) @(posedge clk);
      release_before_edge(OFFSETS[i]);
      expect_wakeup(1'b0, 4'd0, $sformatf("after a release %0.2f ns before an edge", OFFSETS[i]));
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
    if (trace[READY_OUT] != "" || ready !== 1'b0)
      note("READY rose with PD asserted one cycle before the terminal count");
    release_low();
    expect_wakeup(1'b0, 4'd0, "after PD one cycle before the terminal count");

    power_down(2);
    run_to_edge(READY_EDGE - 1);
    #(HALF - 0.01);
    assert_pd("0.01 ns before the terminal edge");
    restart_count();
    repeat (4) @(posedge clk);
    #1;
    if (trace[READY_OUT] != "" || ready !== 1'b0)
      note("READY rose with PD asserted 0.01 ns before the terminal edge");
    release_low();
    expect_wakeup(1'b0, 4'd0, "after PD just before the terminal edge");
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
    stopped_release("low", 1'b0, 4'd0);

    power_down(2);
    run_to_edge(RST_EDGE + 8);
    @(posedge clk);
    stopped_release("high", 1'b0, 4'd0);
    report("stopped_clock",
           "PD acted at once with no clock, nothing moved for 50 us, then a full count");

    // AUTO low with FAST toggling
    // FAST toggles every 37 ns through the whole wake-up, so any path from
    // it with AUTO low shows up in a trace.
    noisy = 1'b1;
    power_down(2);
    expect_wakeup(1'b0, 4'd0, "with AUTO low and FAST toggling");
    noisy = 1'b0;
    report("auto_low_wakeup",
           $sformatf("RST on edge %0d, READY on edge %0d, TUNE, TRST, TCLK and CODE never moved",
                     RST_EDGE, READY_EDGE));

    // Tuned wake-up and the trial signals
    // Answers 1010 keep and clear bits in turn, so the last decision moves
    // CODE as well.
    auto    = 1'b1;
    answers = 4'b1010;
    power_down(2);
    expect_wakeup(1'b1, answers, "with AUTO high");
    report("tuned_wakeup",
           $sformatf("RST on edge %0d, code final on edge %0d, READY on edge %0d, TUNE%s, TRST%s, TCLK%s",
                     RST_EDGE, TUNED_EDGE, READY_EDGE,
                     expected_trace(TUNE_OUT, 1'b1, answers, READY_EDGE),
                     expected_trace(TRST_OUT, 1'b1, answers, READY_EDGE),
                     expected_trace(TCLK_OUT, 1'b1, answers, READY_EDGE)));

    // Every answer pattern
    codes_seen = 0;
    for (int i = 0; i < 16; i++) begin
      answers = 4'(i);
      power_down(2);
      expect_wakeup(1'b1, answers, $sformatf("with answers %b", answers));
      if (code === answers) codes_seen = codes_seen + 1;
    end
    report("answer_patterns",
           $sformatf("%0d of 16 answer patterns gave their own code with every trial on its edges",
                     codes_seen));

    // PD in every cycle of a tuning
    // PD rises in the high phase after each edge from the first trial's
    // first to the last trial's last, then in the low phase after each. Every
    // register must clear at once and stay clear, and each next run is
    // checked edge by edge up to its own abort.
    runs = 0;
    for (int phase = 0; phase < 2; phase++) begin
      for (int abort_edge = TUNE_EDGE; abort_edge < TUNED_EDGE; abort_edge++) begin
        answers = 4'(runs * 7);
        power_down(2);
        wait (edges - mark >= abort_edge);
        #(HALF / 2.0 + phase * HALF);
        compare_traces(1'b1, answers, abort_edge,
                       $sformatf("before PD in cycle %0d", abort_edge));
        assert_pd($sformatf("in cycle %0d of a tuning", abort_edge));
        if (!registers_cleared())
          note($sformatf("a register was left set by PD in cycle %0d", abort_edge));
        restart_count();
        repeat (3) @(posedge clk);
        #1;
        if (!registers_cleared() || trace[RST_OUT] != "" || trace[CODE_OUT] != "")
          note($sformatf("%s with PD held after cycle %0d", outputs_text(), abort_edge));
        runs = runs + 1;
      end
    end
    answers = 4'b0110;
    power_down(2);
    expect_wakeup(1'b1, answers, "after the last abort");
    report("pd_during_tuning",
           $sformatf("%0d aborts in cycles %0d to %0d cleared every register at once, then a full tuning",
                     runs, TUNE_EDGE, TUNED_EDGE - 1));

    // Stopped clock during a trial
    // Stopped low in the second trial, the tuning goes on from the same edge
    // once the clock returns. Stopped high in the third trial, PD then clears
    // everything with no clock.
    answers = 4'b1001;
    power_down(2);
    run_to_edge(TUNE_EDGE + TRIAL_CYCLES + 2);
    hold_stopped("low in a trial");
    running = 1'b1;
    expect_wakeup(1'b1, answers, "after the clock returned to a trial");

    answers = 4'b0111;
    power_down(2);
    run_to_edge(TUNE_EDGE + 2 * TRIAL_CYCLES + 3);
    @(posedge clk);
    hold_stopped("high in a trial");
    stopped_release("high in a trial", 1'b1, answers);
    report("stopped_clock_tuning",
           "READY stayed low and nothing moved for 50 us in a trial, then the tuning went on or PD cleared it");

    // AUTO taken at PD's release
    // AUTO rises after the synchroniser in one wake-up and falls in the next,
    // and toggles while READY is high. None of it may change the wake-up
    // under way.
    auto    = 1'b0;
    answers = 4'b1100;
    power_down(2);
    run_to_edge(SYNC_STAGES + 1);
    auto = 1'b1;
    expect_wakeup(1'b0, 4'd0, "with AUTO raised after the synchroniser");

    power_down(2);
    run_to_edge(SYNC_STAGES + 3);
    auto = 1'b0;
    run_to_edge(READY_EDGE + 2);
    auto = 1'b1;
    run_to_edge(READY_EDGE + 5);
    auto = 1'b0;
    expect_wakeup(1'b1, answers, "with AUTO dropped after the synchroniser and toggled with READY high");
    report("auto_read_at_release",
           "AUTO changed after the synchroniser or with READY high changed nothing until the next release");

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
