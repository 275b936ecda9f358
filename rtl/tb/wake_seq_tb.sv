// ---- wake_seq_tb.sv : self-checking bench of the wake-up sequencer ----
`timescale 1ns / 1ps

// One sequencer with its own clock, inputs and failure count
module wake_seq_check #(
  parameter int P        = 4,
  parameter int N        = 26,
  parameter bit DEFAULTS = 1'b0  // leave the sequencer at its own defaults
) (
  output int failures,
  output bit done
);

  localparam int WIDTH = $clog2(N + 1);

  // 32.768 kHz clock
  localparam real PERIOD  = 1.0e9 / 32768.0;
  localparam real QUARTER = PERIOD / 4.0;
  localparam real HALF    = PERIOD / 2.0;

  // Edges from EN rising to the outputs: two synchroniser flops, then the output register
  localparam int LATENCY = 3;
  // Cycles kept after READY rises
  localparam int HOLD = 4;

  // EN low pulse between two edges
  localparam real PULSE = 1000.0;

  // Clock stopped: one second, checked every 10 ms
  localparam int  STOP_CHECKS = 100;
  localparam real STOP_STEP   = 1.0e7;

  logic CLK, EN, RST_N;
  logic PRESET, PRESET_B, BOOST, READY;

  if (DEFAULTS) begin : g_dut
    wake_seq dut (.*);
  end else begin : g_dut
    wake_seq #(.P(P), .N(N)) dut (.*);
  end

  // One period; it starts and ends half-way through the low phase
  task automatic cycle();
    #(QUARTER) CLK = 1'b1;
    #(HALF)    CLK = 1'b0;
    #(QUARTER);
  endtask

  task automatic fail(input string what);
    failures++;
    $display("FAIL P%0d N%0d at %t: %s", P, N, $realtime, what);
  endtask

  task automatic check_outputs(input logic preset, boost, ready, input string where);
    if (PRESET !== preset)
      fail($sformatf("%s: PRESET expected %b, seen %b", where, preset, PRESET));
    if (PRESET_B !== !preset)
      fail($sformatf("%s: PRESET_B expected %b, seen %b", where, !preset, PRESET_B));
    if (PRESET_B !== ~PRESET)
      fail($sformatf("%s: PRESET_B %b is not the complement of PRESET %b", where, PRESET_B, PRESET));
    if (BOOST !== boost)
      fail($sformatf("%s: BOOST expected %b, seen %b", where, boost, BOOST));
    if (READY !== ready)
      fail($sformatf("%s: READY expected %b, seen %b", where, ready, READY));
  endtask

  task automatic check_reset(input string where);
    check_outputs(1'b0, 1'b0, 1'b0, where);
  endtask

  // Outputs {PRESET, BOOST, READY} after the k-th edge since the enable
  function automatic logic [2:0] expected(input int k);
    int c;
    c = k - LATENCY;
    if (c < 0)
      return 3'b000;
    return {c < P, c < N, c >= N};
  endfunction

  // The whole sequence, from the edge that enables the sequencer
  task automatic follow_sequence(input string run);
    int          preset_first, preset_cycles, boost_first, boost_last, boost_cycles;
    int          ready_first, ready_cycles;
    logic [2:0]  want;
    preset_first  = 0;
    preset_cycles = 0;
    boost_first   = 0;
    boost_last    = 0;
    boost_cycles  = 0;
    ready_first   = 0;
    ready_cycles  = 0;
    for (int k = 1; k <= LATENCY + N + HOLD; k++) begin
      cycle();
      want = expected(k);
      check_outputs(want[2], want[1], want[0], $sformatf("%s, edge %0d", run, k));
      if (PRESET === 1'b1) begin
        preset_cycles++;
        if (preset_first == 0) preset_first = k;
      end
      if (BOOST === 1'b1) begin
        boost_cycles++;
        boost_last = k;
        if (boost_first == 0) boost_first = k;
      end
      if (READY === 1'b1) begin
        ready_cycles++;
        if (ready_first == 0) ready_first = k;
      end
    end
    if (preset_first != LATENCY)
      fail($sformatf("%s: PRESET rose on edge %0d, expected edge %0d", run, preset_first, LATENCY));
    if (preset_cycles != P)
      fail($sformatf("%s: PRESET high for %0d cycles, expected %0d", run, preset_cycles, P));
    if (boost_first != preset_first)
      fail($sformatf("%s: BOOST rose on edge %0d, PRESET on edge %0d", run, boost_first, preset_first));
    if (boost_cycles != N)
      fail($sformatf("%s: BOOST high for %0d cycles, expected %0d", run, boost_cycles, N));
    if (ready_first != boost_last + 1)
      fail($sformatf("%s: READY rose on edge %0d, BOOST fell on edge %0d", run, ready_first, boost_last + 1));
    if (ready_cycles != HOLD + 1)
      fail($sformatf("%s: READY high for %0d of the last %0d cycles", run, ready_cycles, HOLD + 1));
  endtask

  // EN falls half-way through a low phase; checked 1 ns later, a quarter period before any edge
  task automatic drop_enable(input string where);
    EN = 1'b0;
    #1;
    check_reset($sformatf("%s, 1 ns after EN fell", where));
  endtask

  task automatic hold_reset(input int cycles, input string where);
    repeat (cycles) begin
      cycle();
      check_reset(where);
    end
  endtask

  // Clock stopped after READY at the given level, then EN dropped
  task automatic stop_clock(input logic level);
    string where;
    where = $sformatf("clock stopped %s after READY", level ? "high" : "low");
    EN = 1'b1;
    follow_sequence($sformatf("enable before the %s", where));
    if (level) begin
      #(QUARTER) CLK = 1'b1;
      #(QUARTER);
      check_outputs(1'b0, 1'b0, 1'b1, $sformatf("%s, edge after READY", where));
    end
    for (int s = 1; s <= STOP_CHECKS; s++) begin
      #(STOP_STEP);
      check_outputs(1'b0, 1'b0, 1'b1, $sformatf("%s, %0d ms", where, 10 * s));
    end
    drop_enable(where);
    #(STOP_STEP);
    check_reset($sformatf("%s, 10 ms after EN fell", where));
    EN = 1'b1;
    #(STOP_STEP);
    check_reset($sformatf("%s, EN raised again with no clock", where));
    if (level) begin
      CLK = 1'b0;
      #(QUARTER);
    end
    follow_sequence($sformatf("%s, clock restarted", where));
    drop_enable($sformatf("%s, end of the run", where));
    hold_reset(1, "EN low between runs");
  endtask

  // R10: EN high through the supply ramp; the flops start in the state given, then RST_N falls
  task automatic power_on(input int count, input logic sync_1, enabled);
    string where;
    where = $sformatf("power-on from count %0d, sync_1 %b, enabled %b", count, sync_1, enabled);
    EN    = 1'b1;
    RST_N = 1'b1;
    #1;
    g_dut.dut.count    = WIDTH'(count);
    g_dut.dut.sync_1   = sync_1;
    g_dut.dut.enabled  = enabled;
    g_dut.dut.PRESET   = 1'b1;
    g_dut.dut.PRESET_B = 1'b0;
    g_dut.dut.BOOST    = 1'b1;
    g_dut.dut.READY    = 1'b1;
    RST_N = 1'b0;
    #1;
    check_reset($sformatf("%s, 1 ns after RST_N fell", where));
    hold_reset(4, $sformatf("%s, EN high and RST_N low", where));
    RST_N = 1'b1;
    follow_sequence($sformatf("%s, after RST_N rose", where));
  endtask

  initial begin
    failures = 0;
    done     = 1'b0;
    CLK      = 1'b0;
    EN       = 1'b0;
    RST_N    = 1'b0;
    #(QUARTER);

    // Power-on reset released with EN low
    hold_reset(2, "RST_N low, EN low");
    RST_N = 1'b1;
    hold_reset(4, "RST_N high, EN low");

    // First enable
    EN = 1'b1;
    follow_sequence("first enable");
    drop_enable("after the first sequence");
    hold_reset(2, "EN low after the first sequence");

    // EN dropped in every phase, for two cycles or a pulse between edges, then a full sequence
    for (int i = 0; i <= LATENCY + N + 2; i++) begin
      for (int pulse = 0; pulse < 2; pulse++) begin
        EN = 1'b1;
        repeat (i) cycle();
        drop_enable($sformatf("EN dropped %0d edges after rising", i));
        if (pulse) begin
          #(PULSE);
          check_reset($sformatf("end of a 1 us EN pulse at edge %0d", i));
        end else
          hold_reset(2, $sformatf("EN low after a drop at edge %0d", i));
        EN = 1'b1;
        follow_sequence($sformatf("enable after a %s drop at edge %0d", pulse ? "1 us" : "two-cycle", i));
        drop_enable($sformatf("end of the run after a drop at edge %0d", i));
        hold_reset(1, "EN low between runs");
      end
    end

    // Clock stopped once READY is high
    stop_clock(1'b0);
    stop_clock(1'b1);

    // Power-on with EN high, from every state of the counter and synchroniser
    for (int c = 0; c < 2 ** WIDTH; c++)
      for (int s = 0; s < 4; s++)
        power_on(c, s[1], s[0]);

    done = 1'b1;
  end

endmodule

// The shipped parameters and two short ones
module wake_seq_tb;

  int failures_shipped, failures_short, failures_equal;
  bit done_shipped, done_short, done_equal;

  wake_seq_check #(.P(4), .N(26), .DEFAULTS(1'b1)) check_shipped (failures_shipped, done_shipped);
  wake_seq_check #(.P(1), .N(3)) check_short (failures_short, done_short);
  wake_seq_check #(.P(5), .N(5)) check_equal (failures_equal, done_equal);

  // Run-away guard, in simulated time
  localparam real LIMIT = 1.0e11;

  initial begin
    $timeformat(-6, 3, " us", 0);
    fork
      wait (done_shipped && done_short && done_equal);
      #(LIMIT);
    join_any
    if (!(done_shipped && done_short && done_equal))
      $fatal(1, "wake_seq_tb: the checks did not finish within %0.0f s", LIMIT * 1.0e-9);
    $display("shipped P4 N26: %0d failures", failures_shipped);
    $display("override P1 N3: %0d failures", failures_short);
    $display("override P5 N5: %0d failures", failures_equal);
    $display("failures = %0d", failures_shipped + failures_short + failures_equal);
    $finish;
  end

endmodule
