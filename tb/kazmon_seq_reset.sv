// Sequencer reset test

`timescale 1ns/1ps

module kazmon_seq_reset;

  localparam real Period = 200.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] code = 4'b1010;
  logic       ready = 1'b1;
  logic       dec = 1'b1;
  logic       valid = 1'b1;

  logic phi_r, phi_c, phi_cb, phi_a, phi_b, phi_h, latch, clr, en_hys, brownout_n, phi_g;
  logic [3:0] en_c;
  logic start, k1, k2, k3, k4, k5;

  kazmon_seq u_seq (.*);

  always #(Period / 2) clk = ~clk;

  // Stand in for the delay line
  localparam real Step = 5.0;
  assign #(Step) k1 = start;
  assign #(Step) k2 = k1;
  assign #(Step) k3 = k2;
  assign #(Step) k4 = k3;
  assign #(Step) k5 = k4;

  // Collect the outputs in one vector
  localparam int Width = 16;
  wire [Width-1:0] outputs = {phi_r, phi_c, phi_cb, phi_a, phi_b, phi_h, latch, clr, en_c, en_hys,
                              brownout_n, start, phi_g};
  string names [Width] = '{"phi_r", "phi_c", "phi_cb", "phi_a", "phi_b", "phi_h", "latch", "clr",
                           "en_c[3]", "en_c[2]", "en_c[1]", "en_c[0]", "en_hys", "brownout_n",
                           "start", "phi_g"};
  logic [Width-1:0] unknown = '0;
  int samples = 0;

  // Note every output bit that is x or z
  // Compare the bit with 0 and 1, because in Icarus 13 $isunknown of a net's bit picked by a loop
  // index returns 1 even for a known bit.
  task automatic sample(string when);
    logic level;
    samples++;
    for (int i = 0; i < Width; i++) begin
      level = outputs[Width-1-i];
      if (level !== 1'b0 && level !== 1'b1) begin
        if (!unknown[Width-1-i]) $display("reset: %s is %b %s", names[i], level, when);
        unknown[Width-1-i] = 1'b1;
      end
    end
  endtask

  initial begin
    // Hold reset with the clock running
    $display("reset: rst_n low, code %b, ready, dec and valid high, clock period %0.0f ns", code, Period);
    repeat (3) @(posedge clk);

    // Sample each phase of two cycles in reset
    repeat (2) begin
      #(Period / 4) sample("in reset, clock high");
      #(Period / 2) sample("in reset, clock low");
      @(posedge clk);
    end
    $display("reset: brownout_n is %b in reset", brownout_n);

    // Release reset while the clock is low and sample two more cycles
    #(3 * Period / 4) rst_n = 1'b1;
    $display("reset: rst_n released at %0.0f ns", $realtime);
    repeat (2) begin
      @(posedge clk);
      #(Period / 4) sample("after reset, clock high");
      #(Period / 2) sample("after reset, clock low");
    end

    $display("reset: %0d samples of %0d outputs", samples, Width);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
