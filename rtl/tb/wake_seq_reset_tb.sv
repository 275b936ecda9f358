// ---- wake_seq_reset_tb.sv : unknown outputs of the sequencer after reset ----
`timescale 1ns / 1ps

// Runs on the RTL and on the synthesised netlist alike: ports only, no parameters
module wake_seq_reset_tb;

  // 32.768 kHz clock
  localparam real PERIOD  = 1.0e9 / 32768.0;
  localparam real QUARTER = PERIOD / 4.0;
  localparam real HALF    = PERIOD / 2.0;

  // Edges checked with reset held, then after release (past the synchroniser and the preset)
  localparam int HELD_EDGES = 3;
  localparam int RUN_EDGES  = 8;

  // Inputs and flops start unknown
  logic CLK;
  logic en_by_enable, rst_n_by_enable, en_by_power_on, rst_n_by_power_on;

  // {PRESET, PRESET_B, BOOST, READY}
  wire [3:0] out_by_enable, out_by_power_on;

  // Reset by EN low
  wake_seq by_enable (
    .CLK     (CLK),
    .EN      (en_by_enable),
    .RST_N   (rst_n_by_enable),
    .PRESET  (out_by_enable[3]),
    .PRESET_B(out_by_enable[2]),
    .BOOST   (out_by_enable[1]),
    .READY   (out_by_enable[0])
  );

  // Reset by RST_N low with EN high
  wake_seq by_power_on (
    .CLK     (CLK),
    .EN      (en_by_power_on),
    .RST_N   (rst_n_by_power_on),
    .PRESET  (out_by_power_on[3]),
    .PRESET_B(out_by_power_on[2]),
    .BOOST   (out_by_power_on[1]),
    .READY   (out_by_power_on[0])
  );

  int unknown_outputs;

  // Every bit that is X or Z
  function automatic int unknown_bits(input logic [3:0] outputs);
    int bits;
    bits = 0;
    for (int b = 0; b < 4; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
        bits++;
    return bits;
  endfunction

  task automatic show(input string when);
    $display("%-28s EN reset %b, power-on reset %b", when, out_by_enable, out_by_power_on);
  endtask

  task automatic count(input string when);
    unknown_outputs += unknown_bits(out_by_enable) + unknown_bits(out_by_power_on);
    show(when);
  endtask

  // One period from half-way through the low phase
  task automatic cycle();
    #(QUARTER) CLK = 1'b1;
    #(HALF)    CLK = 1'b0;
    #(QUARTER);
  endtask

  initial begin
    unknown_outputs = 0;
    $display("outputs as PRESET PRESET_B BOOST READY");
    #(QUARTER);
    show("before reset, not counted");

    // Reset applied with the clock and the other input still unknown
    en_by_enable      = 1'b0;
    en_by_power_on    = 1'b1;
    rst_n_by_power_on = 1'b0;
    #(QUARTER);
    count("reset, clock unknown");

    CLK = 1'b0;
    #(QUARTER);
    for (int k = 1; k <= HELD_EDGES; k++) begin
      cycle();
      count($sformatf("reset held, edge %0d", k));
    end

    rst_n_by_enable   = 1'b1;
    en_by_enable      = 1'b1;
    rst_n_by_power_on = 1'b1;
    #1;
    count("released");
    for (int k = 1; k <= RUN_EDGES; k++) begin
      cycle();
      count($sformatf("released, edge %0d", k));
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
