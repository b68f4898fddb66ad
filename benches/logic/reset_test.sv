// Reset test of the control logic from unknown inputs, then through a release.
`timescale 1ps/1fs

module logic_reset_test;

  localparam real PERIOD = 50000.0;
  localparam real SETTLE = 1000.0;      // outputs looked at this long after each clk edge
  localparam int  STROBES = 4;          // strobes of each channel after ready
  localparam int  SHOWN = 20;           // unknown outputs printed before the rest are only counted

  // Every input starts unknown. rst_n is asserted by an x to 0 transition, which is a
  // negedge; an initializer of 0 would make no event and leave the flops unknown.
  logic clk, rst_n, hold_a, hold_b;
  logic divider_rst_n, ready, strobe_a, strobe_b;

  control dut (
    .clk, .rst_n, .hold_a, .hold_b, .divider_rst_n, .ready, .strobe_a, .strobe_b
  );

  // PHASE GENERATOR
  // The model's hold outputs reach the logic only from just before the release, so the
  // reset is first looked at with unknown hold inputs.
  logic phase_a, phase_b, phases_known = 1'b0;
  real vin = 0.0, vin_slope = 0.0, outa, outb;

  sample_hold_model phases (
    .clk, .divider_rst_n, .vin, .vin_slope, .hold_a(phase_a), .hold_b(phase_b), .outa, .outb
  );

  assign hold_a = phases_known ? phase_a : 1'bx;
  assign hold_b = phases_known ? phase_b : 1'bx;

  // LOOKS
  int unknown = 0, looks = 0;

  task automatic look();
    logic [3:0] now;
    now = {$isunknown(divider_rst_n), $isunknown(ready), $isunknown(strobe_a), $isunknown(strobe_b)};
    looks++;
    if (now != 4'b0000 && unknown < SHOWN)
      $display("unknown at %0.3f ns: divider_rst_n %b, ready %b, strobe_a %b, strobe_b %b",
               $realtime / 1000.0, divider_rst_n, ready, strobe_a, strobe_b);
    unknown += $countones(now);
  endtask

  // CLOCK
  logic running = 1'b0;

  initial begin
    wait (running);
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  // STROBE COUNT
  int strobes_a = 0, strobes_b = 0;

  always @(posedge strobe_a) strobes_a++;
  always @(posedge strobe_b) strobes_b++;

  // SEQUENCE
  // In reset the outputs are looked at with clk and the hold inputs unknown, then after clk
  // has run for some periods. After the release they are looked at after every clk edge,
  // through the divider release and ready, until each channel has strobed a few times.
  initial begin
    #(5000.0) rst_n = 1'b0;
    #(SETTLE) look();

    clk = 1'b0;
    running = 1'b1;
    repeat (4) @(negedge clk);
    #(SETTLE) look();

    @(posedge clk);
    phases_known = 1'b1;
    #(PERIOD / 4) rst_n = 1'b1;

    repeat (2 + dut.READY_PERIODS + 2 * STROBES + 2) begin
      @(posedge clk) #(SETTLE) look();
      @(negedge clk) #(SETTLE) look();
    end

    $display("%0d looks, %0d strobes of channel A and %0d of channel B", looks, strobes_a, strobes_b);
    if (strobes_a < STROBES || strobes_b < STROBES)
      $display("fewer than %0d strobes of a channel after ready", STROBES);
    else
      $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
