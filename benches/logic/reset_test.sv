// Reset test of the control logic from unknown inputs.
`timescale 1ps/1fs

module logic_reset_test;

  localparam real PERIOD = 50000.0;

  // Every input starts unknown. rst_n is asserted by an x to 0 transition, which is a
  // negedge; an initializer of 0 would make no event and leave the flops unknown.
  logic clk, rst_n, hold_a, hold_b;
  logic divider_rst_n, ready, strobe_a, strobe_b;

  control dut (
    .clk, .rst_n, .hold_a, .hold_b, .divider_rst_n, .ready, .strobe_a, .strobe_b
  );

  logic [3:0] unknown = 4'b0000;

  task automatic look();
    logic [3:0] now;
    now = {$isunknown(divider_rst_n), $isunknown(ready), $isunknown(strobe_a), $isunknown(strobe_b)};
    if (now != 4'b0000)
      $display("unknown at %0.3f ns: divider_rst_n %b, ready %b, strobe_a %b, strobe_b %b",
               $realtime / 1000.0, divider_rst_n, ready, strobe_a, strobe_b);
    unknown |= now;
  endtask

  // SEQUENCE
  // Outputs are looked at with clk and the hold inputs still unknown, then after clk has
  // run for some periods in reset with the hold inputs still unknown.
  initial begin
    #(5000.0) rst_n = 1'b0;
    #(1000.0) look();

    clk = 1'b0;
    repeat (4) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    #(1000.0) look();

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
