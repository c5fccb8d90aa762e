// Kazmon sequencer

module kazmon_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       ready,
    input  logic       dec,
    input  logic       valid,
    output logic       phi_r,
    output logic       phi_c,
    output logic       phi_cb,
    output logic       phi_a,
    output logic       phi_b,
    output logic       phi_h,
    output logic       latch,
    output logic       clr,
    output logic [3:0] en_c,
    output logic       en_hys,
    output logic       brownout_n
);

  // Delay line in clkdlybuf4s50_1 cells, one step of it being the non-overlap time t_no
  // Six cells give about 1.9 ns at ff, 125 C and 1.98 V. A longer line costs simulation time
  // in every whole-circuit bench, because each cell switches twice a cycle.
  localparam int unsigned StepCells = 6;
  localparam int unsigned Steps = 4;
  localparam int unsigned LineCells = Steps * StepCells;

  logic clk_buf;
  logic [LineCells:0] line;
  logic k1, k2, k3, k4;
  logic flag;

  // Buffer the clock
  (* keep *) sky130_fd_sc_hd__buf_2 u_clk_buf (.A(clk), .X(clk_buf));

  // Build the delay line
  // dlygate4sd3_1 would take fewer cells, but its pfet_01v8_hvt (w = 0.42, l = 0.5) fails
  // the model parameter check at the ss corner in ngspice, so the line uses clkdlybuf4s50_1.
  assign line[0] = clk_buf;
  for (genvar i = 0; i < LineCells; i++) begin : g_line
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(line[i]), .X(line[i+1]));
  end

  assign k1 = line[StepCells];
  assign k2 = line[2*StepCells];
  assign k3 = line[3*StepCells];
  assign k4 = line[4*StepCells];

  // Decode the phases
  // Every gate sees at most one changing input at a time, so no phase can glitch.
  // Sample A opens with the plates because the OTA output is held from k1 to k4.
  (* keep *) sky130_fd_sc_hd__nor2_2  u_phi_r  (.A(clk_buf), .B(k3), .Y(phi_r));
  (* keep *) sky130_fd_sc_hd__and2b_2 u_phi_h  (.A_N(k4), .B(k1), .X(phi_h));
  (* keep *) sky130_fd_sc_hd__buf_2   u_phi_c  (.A(k2), .X(phi_c));
  (* keep *) sky130_fd_sc_hd__and2_2  u_phi_b  (.A(k2), .B(clk_buf), .X(phi_b));
  (* keep *) sky130_fd_sc_hd__and2_2  u_phi_cb (.A(k1), .B(k3), .X(phi_cb));
  (* keep *) sky130_fd_sc_hd__nor2_2  u_phi_a  (.A(k2), .B(k3), .Y(phi_a));
  (* keep *) sky130_fd_sc_hd__and2b_2 u_latch  (.A_N(k1), .B(k4), .X(latch));
  (* keep *) sky130_fd_sc_hd__and2_1  u_clr    (.A(k1), .B(k2), .X(clr));

  // Enable the code and hysteresis plates with phi_c
  for (genvar i = 0; i < 4; i++) begin : g_code
    (* keep *) sky130_fd_sc_hd__and2_2 u_en_c (.A(k2), .B(code[i]), .X(en_c[i]));
  end
  (* keep *) sky130_fd_sc_hd__and2_2 u_en_hys (.A(k2), .B(flag), .X(en_hys));

  // Count the decisions
  // A decision counts as high only when the latch resolved and the bias is ready.
  logic decision;
  logic [1:0] low_count, high_count;

  assign decision = dec & valid & ready;

  always_ff @(posedge clk_buf or negedge rst_n) begin
    if (!rst_n) begin
      low_count  <= 2'd0;
      high_count <= 2'd0;
      flag       <= 1'b1;
    end else if (decision) begin
      low_count <= 2'd0;
      if (high_count == 2'd2) flag <= 1'b0;
      else high_count <= high_count + 2'd1;
    end else begin
      high_count <= 2'd0;
      if (low_count == 2'd2) flag <= 1'b1;
      else low_count <= low_count + 2'd1;
    end
  end

  // Drive the pin
  (* keep *) sky130_fd_sc_hd__inv_4 u_brownout (.A(flag), .Y(brownout_n));

endmodule
