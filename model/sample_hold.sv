// Real-number model of the two-channel sample-and-hold with its phase generator.
`timescale 1ps/1fs

module sample_hold_model (
  input  logic clk,
  input  logic divider_rst_n,
  input  real  vin,        // differential input at the latest rising clk edge, V
  input  real  vin_slope,  // its time derivative at that edge, V/s
  output logic hold_a,
  output logic hold_b,
  output real  outa,       // differential held outputs, V
  output real  outb
);

  // PARAMETERS
  // Defaults are round figures of the block runs at tt on the extracted core. The model bench
  // loads the figures of its block runs with +parameters=FILE, one "name value" pair a line.
  real switch_r0    = 27.0;      // input switch on-resistance at the common mode, ohm
  real switch_r2    = 0.8;       // its curvature over the swing of one side, ohm/V^2
  real source_r     = 200.0;     // source resistance of one side, ohm
  real top_r        = 85.0;      // top-plate switch on-resistance, ohm
  real sample_cap   = 3.0e-12;   // sampling capacitor of one side, F
  real loop_gain1   = 0.998;     // hold loop transfer, linear term
  real loop_gain2   = 0.0;       // hold loop transfer, V^-1
  real loop_gain3   = -0.0005;   // hold loop transfer, V^-2
  real settle_tau   = 0.5e-9;    // hold settling time constant, s
  real slew_rate    = 2.5e8;     // differential output slew rate, V/s
  real hold_time    = 45.7e-9;   // hold begins to output switch opens, s
  real gain_a       = 0.0;       // channel gain errors, relative
  real gain_b       = 0.0;
  real offset_a     = -143.0e-6; // channel offsets, V
  real offset_b     = -48.0e-6;
  real skew_a       = 86.0e-12;  // sampling instant after the clk edge, s
  real skew_b       = 83.0e-12;
  real noise_rms    = 120.0e-6;  // sampling plus hold noise, differential rms, V
  integer seed      = 1;
  integer noise_on  = 1;

  // Delays of the phase generator after the rising clk edge at tt (function bench), ps
  localparam real HOLD_RISE_PS = 4640.0;
  localparam real HOLD_FALL_PS = 300.0;

  // PARAMETER FILE
  // A file must name every parameter below, because a missing line would silently keep the
  // default, a figure of another corner and sample. Without a file the defaults serve.
  localparam integer PARAMETER_COUNT = 20;
  string parameter_names [0:PARAMETER_COUNT-1];
  bit parameter_seen [0:PARAMETER_COUNT-1];
  string parameter_file;
  integer file, status, index;
  string name;
  real value;

  initial begin
    parameter_names = '{"switch_r0", "switch_r2", "source_r", "top_r", "sample_cap", "loop_gain1",
                        "loop_gain2", "loop_gain3", "settle_tau", "slew_rate", "hold_time", "gain_a",
                        "gain_b", "offset_a", "offset_b", "skew_a", "skew_b", "noise_rms", "seed",
                        "noise_on"};
    if ($value$plusargs("parameters=%s", parameter_file)) begin
      file = $fopen(parameter_file, "r");
      if (file == 0) $fatal(1, "no parameter file %s", parameter_file);
      while (!$feof(file)) begin
        status = $fscanf(file, "%s %f\n", name, value);
        if (status != 2) $fatal(1, "unreadable line in %s", parameter_file);
        // Icarus compares strings with ==, not in a case statement
        if (name == "switch_r0") switch_r0 = value;
        else if (name == "switch_r2") switch_r2 = value;
        else if (name == "source_r") source_r = value;
        else if (name == "top_r") top_r = value;
        else if (name == "sample_cap") sample_cap = value;
        else if (name == "loop_gain1") loop_gain1 = value;
        else if (name == "loop_gain2") loop_gain2 = value;
        else if (name == "loop_gain3") loop_gain3 = value;
        else if (name == "settle_tau") settle_tau = value;
        else if (name == "slew_rate") slew_rate = value;
        else if (name == "hold_time") hold_time = value;
        else if (name == "gain_a") gain_a = value;
        else if (name == "gain_b") gain_b = value;
        else if (name == "offset_a") offset_a = value;
        else if (name == "offset_b") offset_b = value;
        else if (name == "skew_a") skew_a = value;
        else if (name == "skew_b") skew_b = value;
        else if (name == "noise_rms") noise_rms = value;
        else if (name == "seed") seed = $rtoi(value);
        else if (name == "noise_on") noise_on = $rtoi(value);
        else $fatal(1, "unknown model parameter %s", name);
        for (index = 0; index < PARAMETER_COUNT; index = index + 1)
          if (name == parameter_names[index]) parameter_seen[index] = 1'b1;
      end
      $fclose(file);
      for (index = 0; index < PARAMETER_COUNT; index = index + 1)
        if (!parameter_seen[index])
          $fatal(1, "model parameter %s missing from %s", parameter_names[index], parameter_file);
    end
  end

  // SAMPLING
  // The input seen at the skewed instant, less the lag of the tracking RC through the source, the
  // input switch and the top-plate switch. For a differential input the odd part of the input
  // switch's R(v) moves only the common mode, so only its even part remains.
  function automatic real sampled(input real level, input real slope, input real skew);
    real at_instant, side, resistance;
    at_instant = level + slope * skew;
    side = at_instant / 2.0;
    resistance = source_r + top_r + switch_r0 + switch_r2 * side * side;
    return at_instant - resistance * sample_cap * slope;
  endfunction

  // HOLD
  function automatic real transfer(input real x, input real gain, input real offset);
    return (1.0 + gain) * (loop_gain1 * x + loop_gain2 * x * x + loop_gain3 * x * x * x) + offset;
  endfunction

  // Slew until the remaining step is within the linear range, then a single pole.
  function automatic real settled(input real target, input real start);
    real step, linear_range, slewing, error;
    step = target - start;
    linear_range = slew_rate * settle_tau;
    if ($abs(step) > linear_range) begin
      slewing = ($abs(step) - linear_range) / slew_rate;
      if (slewing >= hold_time) error = $abs(step) - slew_rate * hold_time;
      else error = linear_range * $exp(-(hold_time - slewing) / settle_tau);
      return target - (step > 0.0 ? error : -error);
    end
    return target - step * $exp(-hold_time / settle_tau);
  endfunction

  function automatic real noise();
    if (noise_on == 0) return 0.0;
    return noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // CHANNELS
  logic a_next;   // channel A samples on the next rising edge
  real held_a, held_b, output_level;

  initial begin
    hold_a = 1'b0;
    hold_b = 1'b0;
    outa = 0.0;
    outb = 0.0;
    held_a = 0.0;
    held_b = 0.0;
    output_level = 0.0;
  end

  always @(posedge clk or negedge divider_rst_n)
    if (!divider_rst_n) begin
      a_next <= 1'b1;
      hold_a <= 1'b0;
      hold_b <= 1'b0;
    end else if (a_next) begin
      if (hold_b) outb <= #(HOLD_FALL_PS) held_b;
      hold_b <= #(HOLD_FALL_PS) 1'b0;
      held_a = settled(transfer(sampled(vin, vin_slope, skew_a), gain_a, offset_a), output_level) + noise();
      output_level = held_a;
      hold_a <= #(HOLD_RISE_PS) 1'b1;
      a_next <= 1'b0;
    end else begin
      if (hold_a) outa <= #(HOLD_FALL_PS) held_a;
      hold_a <= #(HOLD_FALL_PS) 1'b0;
      held_b = settled(transfer(sampled(vin, vin_slope, skew_b), gain_b, offset_b), output_level) + noise();
      output_level = held_b;
      hold_b <= #(HOLD_RISE_PS) 1'b1;
      a_next <= 1'b1;
    end

endmodule
