// ---- wake_seq.sv : wake-up sequencer for preset and servo boost ----

module wake_seq #(
  parameter int P = 4,
  parameter int N = 26
) (
  input  logic CLK,
  input  logic EN,
  input  logic RST_N,
  output logic PRESET,
  output logic PRESET_B,
  output logic BOOST,
  output logic READY
);

  localparam int WIDTH = $clog2(N + 1);

  if (P < 1 || P > N) begin : g_bad_parameters
    $error("wake_seq: P must lie between 1 and N");
  end

  // Reset while EN is low or during power-on
  logic reset_n;

  assign reset_n = EN & RST_N;

  // EN synchroniser
  logic sync_1, enabled;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      sync_1  <= 1'b0;
      enabled <= 1'b0;
    end else begin
      sync_1  <= 1'b1;
      enabled <= sync_1;
    end
  end

  // Cycle counter, saturating at N
  logic [WIDTH-1:0] count;
  logic             done;

  assign done = (count == WIDTH'(N));

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n)
      count <= '0;
    else if (enabled && !done)
      count <= count + 1'b1;
  end

  // Registered outputs
  logic preset_next, boost_next, ready_next;

  assign preset_next = enabled && (count < WIDTH'(P));
  assign boost_next  = enabled && !done;
  assign ready_next  = done;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      PRESET   <= 1'b0;
      PRESET_B <= 1'b1;
      BOOST    <= 1'b0;
      READY    <= 1'b0;
    end else begin
      PRESET   <= preset_next;
      PRESET_B <= !preset_next;
      BOOST    <= boost_next;
      READY    <= ready_next;
    end
  end

endmodule
