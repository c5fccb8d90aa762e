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
    output logic       brownout_n,
    output logic       start,
    input  logic       k1,
    input  logic       k2,
    input  logic       k3,
    input  logic       k4,
    input  logic       k5,
    output logic       phi_g
);

  logic clk_buf;
  logic flag;

  // Buffer the clock
  (* keep *) sky130_fd_sc_hd__buf_2 u_clk_buf (.A(clk), .X(clk_buf));

  // Start the delay line
  // kazmon_delay returns its taps k1 to k5, one step of it being the non-overlap time t_no.
  assign start = clk_buf;

  // Decode the phases
  // Every gate sees at most one changing input at a time, so no phase can glitch.
  // Sample A opens with the plates because the OTA output is held from k1 to k5.
  // The hold lasts three steps past the plates' rise, so that the reference plates have settled
  // through a 3 kOhm source before the OTA integrates.
  // The StrongARM evaluates alone at k1 falling. The bias plates rise one step later and the
  // input plates one step after that, so that no plate edge lands on the evaluating edge.
  // Sample A tracks again only after latch has fallen, because a sample switch that opened
  // on the same edge moved A while the StrongARM was still evaluating and flipped its
  // decision at ss, -40 C.
  // clr clears valid from the falling clock edge until the StrongARM evaluates, so the decision
  // changes only while the clock is low and the flip-flops' masters are open.
  logic phi_c_int, latch_int;

  (* keep *) sky130_fd_sc_hd__nor2_2  u_phi_r  (.A(clk_buf), .B(k4), .Y(phi_r));
  (* keep *) sky130_fd_sc_hd__and2b_2 u_phi_h  (.A_N(k5), .B(k1), .X(phi_h));
  (* keep *) sky130_fd_sc_hd__or2_2   u_phi_c  (.A(k2), .B(k3), .X(phi_c_int));
  (* keep *) sky130_fd_sc_hd__and2_2  u_phi_b  (.A(k2), .B(clk_buf), .X(phi_b));
  (* keep *) sky130_fd_sc_hd__and2_2  u_phi_cb (.A(k2), .B(k3), .X(phi_cb));
  (* keep *) sky130_fd_sc_hd__nor2_2  u_phi_a  (.A(k2), .B(latch_int), .Y(phi_a));
  (* keep *) sky130_fd_sc_hd__and2b_2 u_latch  (.A_N(k1), .B(k5), .X(latch_int));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_clr    (.A_N(clk_buf), .B(k1), .X(clr));

  // Restore the preamplifier for the first step of reset
  // k4 falls before k5 only after the falling clock edge, so phi_g is one step long and starts with phi_r.
  (* keep *) sky130_fd_sc_hd__and2b_2 u_phi_g  (.A_N(k4), .B(k5), .X(phi_g));

  assign phi_c = phi_c_int;
  assign latch = latch_int;

  // Enable the code and hysteresis plates with phi_c
  for (genvar i = 0; i < 4; i++) begin : g_code
    (* keep *) sky130_fd_sc_hd__and2_2 u_en_c (.A(phi_c_int), .B(code[i]), .X(en_c[i]));
  end
  (* keep *) sky130_fd_sc_hd__and2_2 u_en_hys (.A(phi_c_int), .B(flag), .X(en_hys));

  // Filter the decisions
  // The flag changes on the third equal decision in a row. Two flip-flops keep the last two
  // decisions; reset loads them low with the flag set, which needs three highs to clear.
  logic decision;
  logic [1:0] last;

  assign decision = dec & valid & ready;

  always_ff @(posedge clk_buf or negedge rst_n) begin
    if (!rst_n) begin
      last <= 2'b00;
      flag <= 1'b1;
    end else begin
      last <= {last[0], decision};
      if (decision && last == 2'b11) flag <= 1'b0;
      else if (!decision && last == 2'b00) flag <= 1'b1;
    end
  end

  // Drive the pin
  (* keep *) sky130_fd_sc_hd__inv_4 u_brownout (.A(flag), .Y(brownout_n));

endmodule
