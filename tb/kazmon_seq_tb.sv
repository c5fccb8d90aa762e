// Sequencer testbench around the model

`timescale 1ns/1ps

module kazmon_seq_tb;

  localparam real Period = 200.0;
  localparam real Half = Period / 2.0;

  // Least time between edges that a delay step separates, well under the step
  localparam real Gap = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code = 4'd8;
  real        vdd = 1.8;
  real        vref = 1.2;
  logic       brownout_n;

  kazmon_model u_model (.*);

  always #(Half) clk = ~clk;

  int failures = 0;
  int checks = 0;
  bit tracing = 1'b0;

  // Count a check
  task automatic check(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("logic: FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Phases of the sequencer
  localparam int Phases = 9;
  typedef enum int {PhiR, PhiG, PhiH, PhiC, PhiCb, PhiA, PhiB, Latch, Clr} phase_t;
  string phase_names [Phases] = '{"phi_r", "phi_g", "phi_h", "phi_c", "phi_cb", "phi_a", "phi_b",
                                  "latch", "clr"};
  wire [Phases-1:0] phase = {u_model.u_seq.clr, u_model.u_seq.latch, u_model.u_seq.phi_b,
                             u_model.u_seq.phi_a, u_model.u_seq.phi_cb, u_model.u_seq.phi_c,
                             u_model.u_seq.phi_h, u_model.u_seq.phi_g, u_model.u_seq.phi_r};

  // Record every phase edge of the cycle
  real rise_time [Phases];
  real fall_time [Phases];
  int  rises [Phases];
  int  falls [Phases];
  logic [Phases-1:0] previous = '0;

  task automatic clear_edges();
    for (int i = 0; i < Phases; i++) begin
      rises[i] = 0;
      falls[i] = 0;
      rise_time[i] = -1.0;
      fall_time[i] = -1.0;
    end
  endtask

  always @(phase) begin
    for (int i = 0; i < Phases; i++) begin
      if (phase[i] === 1'b1 && previous[i] !== 1'b1) begin
        rises[i]++;
        rise_time[i] = $realtime;
      end else if (phase[i] === 1'b0 && previous[i] === 1'b1) begin
        falls[i]++;
        fall_time[i] = $realtime;
      end
    end
    previous = phase;
  end

  // Check that b follows a by at least gap
  task automatic order(real a, real b, real gap, string what);
    check(a >= 0.0 && b >= 0.0 && b - a >= gap - 1e-6,
          $sformatf("%s (%0.2f ns then %0.2f ns, at least %0.1f ns apart)", what, a, b, gap));
  endtask

  // Check one cycle's edges against the Timing table
  task automatic check_cycle(real start);
    real t0, t1;
    t0 = start;
    t1 = start + Half;

    // Each phase rises and falls once
    for (int i = 0; i < Phases; i++) begin
      check(rises[i] == 1 && falls[i] == 1,
            $sformatf("%s rose %0d and fell %0d times in the cycle from %0.1f ns",
                      phase_names[i], rises[i], falls[i], t0));
    end

    // Compare half
    order(t0, fall_time[PhiR], 0.0, "phi_r falls after the rising clock edge");
    order(fall_time[PhiR], rise_time[PhiH], Gap, "phi_h rises after the gates are released");
    order(rise_time[PhiH], rise_time[PhiC], Gap, "the output is held before the input plates rise");
    order(fall_time[PhiR], rise_time[PhiC], Gap, "phi_c rises after phi_r falls");
    order(rise_time[PhiH], fall_time[PhiA], Gap, "sample A is taken after the output is held");
    order(fall_time[PhiA], rise_time[PhiC], 0.0, "sample A is taken no later than the plates rise");
    order(fall_time[PhiA], rise_time[PhiB], 0.0, "sample B tracks after sample A is taken");
    order(rise_time[PhiC], rise_time[PhiCb], Gap, "phi_cb rises a step after phi_c");
    order(rise_time[PhiCb], fall_time[PhiH], Gap, "the output is released after the bias plates fall");
    order(fall_time[PhiH], t1, Gap, "phi_h falls before the falling clock edge");

    // Reset half
    order(t1, fall_time[PhiB], 0.0, "sample B is taken after the falling clock edge");
    order(t1, rise_time[Clr], 0.0, "clr rises after the falling clock edge");
    order(fall_time[PhiB], rise_time[Latch], Gap, "the StrongARM evaluates after sample B is taken");
    order(fall_time[Clr], rise_time[Latch], 0.0, "clr falls no later than latch rises");
    order(rise_time[Latch], fall_time[PhiCb], Gap, "the bias plates rise a step after latch");
    order(fall_time[PhiCb], fall_time[PhiC], Gap, "the bias plates rise before the input plates fall");
    order(fall_time[PhiC], rise_time[PhiR], Gap, "phi_r rises after phi_c falls");
    order(rise_time[PhiR], rise_time[PhiG], 0.0, "phi_g rises with phi_r");
    order(rise_time[PhiG], rise_time[PhiR], 0.0, "phi_r rises with phi_g");
    order(rise_time[PhiG], fall_time[PhiG], Gap, "phi_g lasts at least a step");
    order(rise_time[PhiR], fall_time[Latch], Gap, "latch falls a step after phi_r rises");
    order(fall_time[PhiG], fall_time[Latch], 0.0, "phi_g falls no later than latch");
    order(fall_time[Latch], rise_time[PhiA], 0.0, "sample A tracks again only after latch falls");
    order(rise_time[PhiA], t0 + Period, Gap, "phi_a rises before the next rising clock edge");
  endtask

  // Check the phases that must never overlap, once the zero-delay gates have settled
  task automatic check_levels();
    logic clk_level, flag;
    logic [3:0] en_c;
    clk_level = u_model.u_seq.clk;
    flag = !brownout_n;
    en_c = u_model.u_seq.en_c;
    check(!(phase[PhiR] && phase[PhiC]), "phi_r and phi_c overlap");
    check(!(phase[PhiCb] && !phase[PhiC]), "phi_cb is high while phi_c is low");
    check(!(phase[PhiA] && phase[PhiB]), "phi_a and phi_b overlap");
    check(!(phase[Latch] && (phase[PhiA] || phase[PhiB])), "latch overlaps a sample phase");
    check(!(phase[Latch] && phase[Clr]), "latch and clr overlap");
    check(!(phase[PhiH] && phase[PhiR]), "phi_h and phi_r overlap");
    check(!(phase[PhiG] && !phase[PhiR]), "phi_g is high while phi_r is low");
    check(!(phase[Clr] && clk_level), "clr is high while the clock is high");
    check(!(phase[PhiB] && !clk_level), "phi_b is high while the clock is low");
    check(en_c === ({4{phase[PhiC]}} & code), $sformatf("en_c is %b with phi_c %b and code %b",
                                                         en_c, phase[PhiC], code));
    check(u_model.u_seq.en_hys === (phase[PhiC] & flag),
          $sformatf("en_hys is %b with phi_c %b and the flag %b", u_model.u_seq.en_hys,
                    phase[PhiC], flag));
  endtask

  always @(phase or u_model.u_seq.en_c or u_model.u_seq.en_hys or clk) begin
    #0.01;
    if (tracing) check_levels();
  end

  // Check every cycle's phases while tracing
  int cycles = 0;

  initial begin
    clear_edges();
    forever begin
      @(posedge clk);
      begin
        real start;
        start = $realtime;
        #(Period - Gap);
        if (tracing) begin
          check_cycle(start);
          cycles++;
        end
        clear_edges();
      end
    end
  end

  // Wait for the middle of the next low clock phase, where decisions may change
  task automatic to_low_phase();
    @(negedge clk);
    #(Half / 2);
  endtask

  // Check the flag just after the next rising edge
  task automatic expect_flag(bit asserted, string what);
    @(posedge clk);
    #(Gap);
    check(brownout_n === !asserted, $sformatf("%s: brownout_n is %b", what, brownout_n));
  endtask

  // Force one decision for the next rising edge and check the flag after it
  // The task is static, because Icarus forces no value from an automatic variable.
  task decide(input bit decision, input bit asserted, input string what);
    to_low_phase();
    force u_model.u_seq.dec = decision;
    expect_flag(asserted, what);
  endtask

  // Count the rising edges until the flag reaches a level, up to a limit
  task automatic edges_until(bit asserted, int limit, output int count);
    count = 0;
    while (brownout_n !== !asserted && count < limit) begin
      @(posedge clk);
      #(Gap);
      count++;
    end
  endtask

  // Hold reset with the clock running
  task automatic reset_cycles(int count);
    to_low_phase();
    rst_n = 1'b0;
    repeat (count) @(posedge clk);
    to_low_phase();
    rst_n = 1'b1;
  endtask

  // Move the rail while the clock is low, and let the decision taken before the move register
  task automatic set_rail(real level);
    to_low_phase();
    vdd = level;
    @(posedge clk);
    #(Gap);
  endtask

  real threshold;
  real trip_rail;
  int  count;

  // Stop a bench that runs on past its last check
  initial begin
    #(1ms);
    $fatal(1, "logic: the bench ran past 1 ms without finishing");
  end

  initial begin
    threshold = 1.500 + 0.015 * code;
    $display("logic: code %0d, threshold %0.3f V, clock period %0.0f ns", code, threshold, Period);

    // Phases after reset on a high rail
    $display("logic: phases, reset and a clear on a 1.80 V rail");
    reset_cycles(2);
    check(brownout_n === 1'b0, "the flag is not asserted after reset");
    tracing = 1'b1;
    expect_flag(1'b1, "first high decision after reset");
    expect_flag(1'b1, "second high decision after reset");
    expect_flag(1'b0, "third high decision after reset");
    repeat (3) expect_flag(1'b0, "high decisions on a 1.80 V rail");
    $display("logic: %0d cycles of phases checked, %0d failures so far", cycles, failures);

    // A dip of two decisions
    $display("logic: a dip to 1.50 V for two decisions");
    set_rail(1.50);
    to_low_phase();
    set_rail(1.80);
    repeat (5) expect_flag(1'b0, "after a dip of two decisions");

    // A step below the threshold
    $display("logic: a step to 1.50 V");
    set_rail(1.50);
    expect_flag(1'b0, "first decision below the threshold");
    expect_flag(1'b0, "second decision below the threshold");
    expect_flag(1'b1, "third decision below the threshold");
    repeat (3) expect_flag(1'b1, "low decisions on a 1.50 V rail");

    // A slow ramp up through the threshold and its hysteresis, then down again
    // Three decisions at 10 mV/us take 6 mV, which the windows allow beyond the trip tolerance.
    $display("logic: a ramp up from 1.55 V and down from 1.75 V at 10 mV/us");
    set_rail(1.55);
    while (brownout_n === 1'b0 && vdd < 1.75) begin
      #(Period / 10) vdd += 0.0002;
    end
    trip_rail = vdd;
    $display("logic: flag cleared at %0.4f V on the ramp up", trip_rail);
    check(trip_rail > threshold + 0.030 - 0.020 && trip_rail < threshold + 0.030 + 0.026,
          $sformatf("the flag cleared at %0.4f V, against %0.3f V", trip_rail, threshold + 0.030));
    set_rail(1.75);
    repeat (3) @(posedge clk);
    while (brownout_n === 1'b1 && vdd > 1.55) begin
      #(Period / 10) vdd -= 0.0002;
    end
    trip_rail = vdd;
    $display("logic: flag asserted at %0.4f V on the ramp down", trip_rail);
    check(trip_rail < threshold + 0.020 && trip_rail > threshold - 0.026,
          $sformatf("the flag asserted at %0.4f V, against %0.3f V", trip_rail, threshold));

    // Reset on a high rail
    $display("logic: rst_n on a 1.80 V rail");
    set_rail(1.80);
    edges_until(1'b0, 10, count);
    check(count == 3, $sformatf("the flag cleared after %0d decisions on a 1.80 V rail", count));
    #(Half / 3) rst_n = 1'b0;
    #(0.1) check(brownout_n === 1'b0, "rst_n did not assert the flag at once in the high clock phase");
    repeat (4) expect_flag(1'b1, "high decisions during reset");
    to_low_phase();
    rst_n = 1'b1;
    edges_until(1'b0, 10, count);
    check(count == 3, $sformatf("the flag cleared %0d decisions after reset", count));
    to_low_phase();
    rst_n = 1'b0;
    #(0.1) check(brownout_n === 1'b0, "rst_n did not assert the flag at once in the low clock phase");
    to_low_phase();
    rst_n = 1'b1;
    edges_until(1'b0, 10, count);
    check(count == 3, $sformatf("the flag cleared %0d decisions after reset", count));

    // Decisions count low while ready or valid is low
    $display("logic: high decisions with ready low, then with valid low");
    to_low_phase();
    force u_model.u_seq.ready = 1'b0;
    edges_until(1'b1, 10, count);
    check(count == 3, $sformatf("the flag asserted %0d decisions after ready fell", count));
    repeat (4) expect_flag(1'b1, "high decisions with ready low");
    to_low_phase();
    release u_model.u_seq.ready;
    edges_until(1'b0, 10, count);
    check(count == 3, $sformatf("the flag cleared %0d decisions after ready rose", count));
    to_low_phase();
    force u_model.u_seq.valid = 1'b0;
    edges_until(1'b1, 10, count);
    check(count == 3, $sformatf("the flag asserted %0d decisions after valid fell", count));
    repeat (4) expect_flag(1'b1, "high decisions with valid low");
    to_low_phase();
    release u_model.u_seq.valid;
    edges_until(1'b0, 10, count);
    check(count == 3, $sformatf("the flag cleared %0d decisions after valid rose", count));

    // Exact decision patterns
    $display("logic: forced decision patterns");
    force u_model.u_seq.ready = 1'b1;
    decide(1'b1, 1'b0, "high decision with the flag clear");
    decide(1'b0, 1'b0, "first low decision");
    decide(1'b0, 1'b0, "second low decision");
    decide(1'b1, 1'b0, "a high decision interrupts the run");
    decide(1'b0, 1'b0, "first low decision of a new run");
    decide(1'b0, 1'b0, "second low decision of a new run");
    decide(1'b0, 1'b1, "third low decision in a row");
    decide(1'b0, 1'b1, "fourth low decision in a row");
    decide(1'b1, 1'b1, "first high decision");
    decide(1'b1, 1'b1, "second high decision");
    decide(1'b0, 1'b1, "a low decision interrupts the run");
    decide(1'b1, 1'b1, "first high decision of a new run");
    decide(1'b1, 1'b1, "second high decision of a new run");
    decide(1'b1, 1'b0, "third high decision in a row");
    decide(1'b1, 1'b0, "fourth high decision in a row");
    decide(1'b0, 1'b0, "one low decision");
    decide(1'b1, 1'b0, "one high decision");
    decide(1'b0, 1'b0, "one low decision");
    decide(1'b1, 1'b0, "one high decision");
    to_low_phase();
    release u_model.u_seq.dec;
    release u_model.u_seq.ready;
    tracing = 1'b0;

    $display("logic: %0d cycles of phases and %0d checks", cycles, checks);
    check(cycles > 50, $sformatf("only %0d cycles of phases were checked", cycles));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
