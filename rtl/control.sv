// Reset synchroniser, ready counter and sub-ADC strobes of the sample-and-hold.
module control #(
  parameter int READY_PERIODS = 10  // clk periods from divider release to ready
) (
  input  logic clk,
  input  logic rst_n,
  input  logic hold_a,
  input  logic hold_b,
  output logic divider_rst_n,
  output logic ready,
  output logic strobe_a,
  output logic strobe_b
);

  // RESET SYNCHRONISER
  // Released on a falling edge, so the divider's enable latch sees it half a period
  // before the rising edge on which channel A samples first.
  logic [1:0] sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign divider_rst_n = sync[1];

  // READY
  logic [$clog2(READY_PERIODS)-1:0] count;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (divider_rst_n && !ready) begin
      count <= count + 1'b1;
      ready <= (count == READY_PERIODS - 1);
    end

  // STROBES
  // Each strobe comes from its own channel's hold signal, sampled on falling edges.
  // It rises on the first falling edge after that hold ends and a rising-edge copy ends it
  // half a period later.
  logic hold_a_now, hold_a_was, end_a_seen;
  logic hold_b_now, hold_b_was, end_b_seen;
  logic end_a, end_b;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      {hold_a_now, hold_a_was} <= 2'b00;
      {hold_b_now, hold_b_was} <= 2'b00;
    end else begin
      {hold_a_now, hold_a_was} <= {hold_a, hold_a_now};
      {hold_b_now, hold_b_was} <= {hold_b, hold_b_now};
    end

  assign end_a = hold_a_was & ~hold_a_now;
  assign end_b = hold_b_was & ~hold_b_now;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {end_a_seen, end_b_seen} <= 2'b00;
    else        {end_a_seen, end_b_seen} <= {end_a, end_b};

  assign strobe_a = ready & end_a & ~end_a_seen;
  assign strobe_b = ready & end_b & ~end_b_seen;

endmodule
