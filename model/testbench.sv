// Coherent sine record of the real-number model, one held sample a line.
`timescale 1ps/1fs

module sample_hold_bench;

  real frequency = 4.8388671875e6;   // Hz
  real amplitude = 0.45;             // differential peak, V
  real phase = 0.0;                  // degrees at time zero
  real first_edge = 120.0e-9;        // first rising clk edge, s
  real release_time = 145.2e-9;      // divider release, s
  integer samples = 4116;            // held samples to record
  string record_file = "model.txt";

  localparam real PERIOD = 50.0e-9;
  localparam real PS = 1.0e12;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic divider_rst_n = 1'b0;
  real vin = 0.0;
  real vin_slope = 0.0;
  logic hold_a, hold_b;
  real outa, outb;
  integer file, recorded = 0;
  real edge_time, omega;

  sample_hold_model dut (
    .clk(clk), .divider_rst_n(divider_rst_n), .vin(vin), .vin_slope(vin_slope),
    .hold_a(hold_a), .hold_b(hold_b), .outa(outa), .outb(outb)
  );

  initial begin
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("first_edge=%f", first_edge));
    void'($value$plusargs("release=%f", release_time));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("record=%s", record_file));
    file = $fopen(record_file, "w");
    if (file == 0) $fatal(1, "cannot write %s", record_file);
    omega = 2.0 * PI * frequency;
  end

  // DIVIDER RELEASE
  initial begin
    #(release_time * PS);
    divider_rst_n = 1'b1;
  end

  // CLOCK AND INPUT
  // The input and its slope are set 1 ns ahead of each rising edge, at that edge's instant.
  initial begin
    edge_time = first_edge;
    #((edge_time - 1.0e-9) * PS);
    forever begin
      vin = amplitude * $sin(omega * edge_time + phase * PI / 180.0);
      vin_slope = amplitude * omega * $cos(omega * edge_time + phase * PI / 180.0);
      #(1.0e-9 * PS) clk = 1'b1;
      #(0.5 * PERIOD * PS) clk = 1'b0;
      edge_time = edge_time + PERIOD;
      #((0.5 * PERIOD - 1.0e-9) * PS);
    end
  end

  // RECORD
  // Each output is read 5 ns after its hold signal falls, as the transistor benches read it.
  always @(negedge hold_a) if (divider_rst_n) begin
    #(5.0e-9 * PS) $fdisplay(file, "a %.6e %.9e", $realtime / PS, outa);
    count();
  end

  always @(negedge hold_b) if (divider_rst_n) begin
    #(5.0e-9 * PS) $fdisplay(file, "b %.6e %.9e", $realtime / PS, outb);
    count();
  end

  task automatic count();
    recorded = recorded + 1;
    if (recorded == samples) begin
      $fclose(file);
      $finish;
    end
  endtask

endmodule
