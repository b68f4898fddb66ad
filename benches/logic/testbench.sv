// Self-checking testbench of the control logic around the real-number model.
`timescale 1ps/1fs

module logic_testbench;

  localparam real PERIOD = 50000.0;     // 20 MHz clk, ps
  localparam real FIRST_RISE = 10000.0;
  localparam real SETTLE = 1000.0;      // level checks this long after each clk edge
  localparam int  LEVELS = 19;          // staircase levels, 50 mV apart over 0.9 Vpp
  localparam real STEP = 0.05;
  localparam real TOLERANCE = 0.01;     // held value against its sample, V
  localparam int  STROBES = 12;         // strobes checked after each ready
  localparam int  SAMPLES = 256;
  localparam int  SHOWN = 20;           // failures printed in full

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic hold_a, hold_b, divider_rst_n, ready, strobe_a, strobe_b;
  real vin = 0.0, vin_slope = 0.0, outa, outb;

  control dut (
    .clk, .rst_n, .hold_a, .hold_b, .divider_rst_n, .ready, .strobe_a, .strobe_b
  );

  sample_hold_model analog (
    .clk, .divider_rst_n, .vin, .vin_slope, .hold_a, .hold_b, .outa, .outb
  );

  int ready_periods;
  int checks = 0, failures = 0;

  task automatic check(input logic good, input string what);
    checks++;
    if (good !== 1'b1) begin
      failures++;
      if (failures <= SHOWN) $display("failed at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  // INPUT AND CLOCK
  // Consecutive samples lie 7 levels apart (mod 19), so any two of 19 consecutive samples
  // differ by 50 mV or more and a held value from the wrong sampling instant misses the
  // tolerance. vin changes in the same time step as clk rises, before it, as the model expects.
  function automatic real staircase(input int edge_index);
    return -0.45 + STEP * ((7 * edge_index) % LEVELS);
  endfunction

  int edges = 0;

  initial begin
    #(FIRST_RISE);
    forever begin
      vin = staircase(edges);
      vin_slope = 0.0;
      clk = 1'b1;
      edges++;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // REFERENCE
  // Counted from each rst_n release: the divider is released on the second falling edge,
  // ready READY_PERIODS falling edges later. Channel A samples on the first rising edge after
  // the divider release and the channels alternate, so the hold that ends on rising edge r
  // is A's for even r and B's for odd r, and it holds the sample of edge r - 1.
  realtime last_rise = 0, last_fall = 0, reset_time = 0, divider_time = 0;
  realtime strobe_a_rise = -1, strobe_b_rise = -1;
  int falls_since_release = 0, falls_since_divider = 0, rises_since_divider = 0;
  logic expect_divider = 1'b0, expect_ready = 1'b0, expect_a = 1'b0, expect_b = 1'b0;
  real sampled [0:SAMPLES-1];
  int divider_rises = 0, ready_rises = 0, strobes_a = 0, strobes_b = 0;
  logic last_channel_a;   // channel of the latest strobe since the release
  int strobes_since_release = 0;

  initial ready_periods = dut.READY_PERIODS;

  always @(negedge rst_n) begin
    reset_time = $realtime;
    falls_since_release = 0;
    falls_since_divider = 0;
    rises_since_divider = 0;
    strobes_since_release = 0;
    {expect_divider, expect_ready, expect_a, expect_b} = 4'b0000;
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    {expect_a, expect_b} = 2'b00;
    if (expect_divider) begin
      rises_since_divider++;
      if (rises_since_divider < SAMPLES) sampled[rises_since_divider] = vin;
    end
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (rst_n === 1'b1) begin
      falls_since_release++;
      if (expect_divider) falls_since_divider++;
      if (falls_since_release == 2) begin
        expect_divider = 1'b1;
        divider_time = $realtime;
      end
      expect_ready = expect_divider && falls_since_divider >= ready_periods;
      expect_a = expect_ready && rises_since_divider >= 2 && rises_since_divider % 2 == 0;
      expect_b = expect_ready && rises_since_divider >= 3 && rises_since_divider % 2 == 1;
    end
  end

  // LEVELS AFTER EACH EDGE
  always @(negedge clk) begin
    #(SETTLE);
    check(divider_rst_n === expect_divider, $sformatf("divider_rst_n is %b after a falling edge", divider_rst_n));
    check(ready === expect_ready, $sformatf("ready is %b after a falling edge", ready));
    check(strobe_a === expect_a, $sformatf("strobe_a is %b after a falling edge, %b expected", strobe_a, expect_a));
    check(strobe_b === expect_b, $sformatf("strobe_b is %b after a falling edge, %b expected", strobe_b, expect_b));
  end

  always @(posedge clk) begin
    #(SETTLE);
    check(strobe_a === 1'b0 && strobe_b === 1'b0, "a strobe is high after a rising edge");
    check(divider_rst_n === expect_divider && ready === expect_ready, "divider_rst_n or ready changed on a rising edge");
  end

  // EDGES
  always @(posedge divider_rst_n) begin
    divider_rises++;
    check(rst_n === 1'b1 && falls_since_release == 2,
          $sformatf("divider released %0d falling edges after rst_n rose, 2 expected", falls_since_release));
    check($realtime == last_fall, "divider released off a falling clk edge");
  end

  always @(negedge divider_rst_n)
    check(rst_n === 1'b0 && $realtime == reset_time, "divider_rst_n fell without a reset");

  always @(posedge ready) begin
    ready_rises++;
    check($realtime == divider_time + ready_periods * PERIOD,
          $sformatf("ready rose %0.3f periods after the divider release, %0d expected",
                    ($realtime - divider_time) / PERIOD, ready_periods));
  end

  always @(negedge ready)
    check(rst_n === 1'b0 && $realtime == reset_time, "ready fell without a reset");

  task automatic strobe_rose(input logic channel_a, input real held);
    int sample;
    sample = rises_since_divider - 1;
    check(ready === 1'b1, "strobe before ready");
    check($realtime == last_fall, "strobe rose off a falling clk edge");
    check(channel_a ? expect_a : expect_b, $sformatf("strobe_%s rose where its channel's hold had not just ended",
                                                     channel_a ? "a" : "b"));
    if (strobes_since_release > 0)
      check(channel_a != last_channel_a, "two strobes of one channel in a row");
    else
      check(channel_a == (ready_periods % 2 == 0), "first strobe after ready on the wrong channel");
    last_channel_a = channel_a;
    strobes_since_release++;
    check(sample >= 1 && sample < SAMPLES && $abs(held - sampled[sample]) <= TOLERANCE,
          $sformatf("strobe_%s finds %0.4f V, its channel sampled %0.4f V", channel_a ? "a" : "b", held,
                    sample >= 1 && sample < SAMPLES ? sampled[sample] : 0.0));
  endtask

  task automatic strobe_fell(input logic channel_a, input realtime rose, input real held);
    int sample;
    sample = rises_since_divider - 2;
    if (rst_n === 1'b0) begin
      check($realtime == reset_time, "strobe fell late on reset");
    end else begin
      check($realtime == last_rise && rose == last_rise - PERIOD / 2,
            $sformatf("strobe_%s was high from %0.3f ns to %0.3f ns, half a period from a falling edge expected",
                      channel_a ? "a" : "b", rose / 1000.0, $realtime / 1000.0));
      check(sample >= 1 && sample < SAMPLES && $abs(held - sampled[sample]) <= TOLERANCE,
            $sformatf("strobe_%s ends on %0.4f V", channel_a ? "a" : "b", held));
    end
  endtask

  always @(posedge strobe_a) begin
    strobes_a++;
    strobe_a_rise = $realtime;
    strobe_rose(1'b1, outa);
  end

  always @(posedge strobe_b) begin
    strobes_b++;
    strobe_b_rise = $realtime;
    strobe_rose(1'b0, outb);
  end

  always @(negedge strobe_a) if ($realtime > 0) strobe_fell(1'b1, strobe_a_rise, outa);
  always @(negedge strobe_b) if ($realtime > 0) strobe_fell(1'b0, strobe_b_rise, outb);

  // SEQUENCE
  // The mid-run reset is asserted 10 ns into a strobe, away from the model's hold edges.
  initial begin
    #(SETTLE) rst_n = 1'b0;
    #(111300.0 - SETTLE) rst_n = 1'b1;
    repeat (2 + ready_periods + STROBES) @(negedge clk);

    #(10000.0) rst_n = 1'b0;
    #(SETTLE);
    check(divider_rst_n === 1'b0 && ready === 1'b0 && strobe_a === 1'b0 && strobe_b === 1'b0,
          "outputs not all low during the mid-run reset");
    repeat (2) @(posedge clk);
    #(700.0) rst_n = 1'b1;
    repeat (2 + ready_periods + STROBES) @(negedge clk);
    @(posedge clk);
    #(SETTLE);

    check(divider_rises == 2, $sformatf("%0d divider releases, 2 expected", divider_rises));
    check(ready_rises == 2, $sformatf("ready rose %0d times, 2 expected", ready_rises));
    check(strobes_a + strobes_b == 2 * (STROBES + 1), $sformatf("%0d strobes, %0d expected", strobes_a + strobes_b, 2 * (STROBES + 1)));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
