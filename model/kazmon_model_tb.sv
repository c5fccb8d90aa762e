// Kazmon model testbench

`timescale 1ns/1ps

module kazmon_model_tb;

  // Stimulus settings
  // +ramp runs the trip bench's ramp. Otherwise the rail clears the flag at +clear_v for 1 us and
  // then sits at +rail_v with a sine of +amplitude_v at +frequency_mhz for +decisions decisions. The
  // sine's phase +phase_deg is taken at the rising clock edges.
  logic ramp = 1'b0;
  int code_value = 8;
  int decisions = 10000;
  real rail_v = 1.70;
  real clear_v = 1.80;
  real amplitude_v = 0.0;
  real frequency_mhz = 20.3;
  real phase_deg = 0.0;
  real step_ns = 0.5;
  real vref_v = 1.2;

  // Trip bench timing (ns) and clock
  localparam real ClockStart = 50.5;
  localparam real ResetEnd = 100.5;
  localparam real Clear = 900.0;
  localparam real RampStart = 1100.0;
  localparam real RippleStart = 1000.0;
  localparam real Slope = 1e-5;
  localparam real Pi = 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] code;
  real vdd;
  real vref;
  logic brownout_n;

  kazmon_model dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .code      (code),
    .vdd       (vdd),
    .vref      (vref),
    .brownout_n(brownout_n)
  );

  function automatic real threshold();
    return 1.500 + 0.015 * code_value;
  endfunction

  function automatic real ramp_end();
    return RampStart + (0.022 + 0.025) / Slope;
  endfunction

  // Rail at a time
  function automatic real rail_at(real t);
    real start, stop;
    if (!ramp && t < RippleStart) return clear_v;
    if (!ramp) return rail_v + amplitude_v * $sin(2.0 * Pi * frequency_mhz * 1e-3 * (t - ClockStart) + phase_deg * Pi / 180.0);
    start = threshold() + 0.022;
    stop = threshold() - 0.025;
    if (t < Clear) return threshold() + 0.08;
    if (t < Clear + 10.0) return threshold() + 0.08 + (start - threshold() - 0.08) * (t - Clear) / 10.0;
    if (t < RampStart) return start;
    if (t < ramp_end()) return start - Slope * (t - RampStart);
    return stop;
  endfunction

  // Read the settings
  initial begin
    ramp = $test$plusargs("ramp");
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("decisions=%d", decisions));
    void'($value$plusargs("rail_v=%f", rail_v));
    void'($value$plusargs("clear_v=%f", clear_v));
    void'($value$plusargs("amplitude_v=%f", amplitude_v));
    void'($value$plusargs("frequency_mhz=%f", frequency_mhz));
    void'($value$plusargs("phase_deg=%f", phase_deg));
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("vref_v=%f", vref_v));
    code = code_value[3:0];
    vref = vref_v;
    vdd = rail_at(0.0);
  end

  // Drive the rail
  always #(step_ns) vdd = rail_at($realtime);

  // Drive the clock and release the reset
  initial begin
    #(ClockStart);
    forever begin
      clk = 1'b1;
      #100.0;
      clk = 1'b0;
      #100.0;
    end
  end

  initial begin
    #(ResetEnd);
    rst_n = 1'b1;
  end

  // Note each latch instant
  real latch_time = 0.0;
  real latch_rail = 0.0;

  always @(posedge dut.latch) begin
    latch_time = $realtime;
    latch_rail = rail_at($realtime);
  end

  // Report the ramp's decisions
  initial begin
    wait (ramp);
    $display("model: ramp at code %0d, threshold %.4f V", code_value, threshold());
    #(ramp_end() + 200.0);
    $display("model: ramp done");
    $finish;
  end

  always @(posedge clk) begin
    if (ramp && latch_time > Clear)
      $display("decision %.3f %.6f %0d %0d", latch_time, latch_rail, dut.u_seq.decision, brownout_n);
  end

  // Count flag assertions from the end of the clear
  // A flag that is still asserted when the count starts counts as one assertion.
  int counted = 0;
  int assertions = 0;

  initial begin
    #1;
    if (!ramp)
      $display("model: %.4f V with %.1f mVpp at %.4g MHz, phase %.1f deg, code %0d, %0d decisions",
               rail_v, 2e3 * amplitude_v, frequency_mhz, phase_deg, code_value, decisions);
  end

  always @(negedge brownout_n) if (!ramp && counted > 0) assertions++;

  always @(posedge clk) begin
    if (!ramp && $realtime > RippleStart) begin
      if (counted == 0 && !brownout_n) begin
        $display("model: the flag is asserted where the count starts");
        assertions++;
      end
      counted++;
      if (counted % 2000 == 0) $display("model: %0d decisions, %0d assertions", counted, assertions);
      if (counted >= decisions) begin
        $display("false_trips = %0d", assertions);
        $finish;
      end
    end
  end

endmodule
