// Kazmon sequencer cells

`timescale 1ns/1ps

module sky130_fd_sc_hd__buf_2 (input logic A, output logic X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__inv_1 (input logic A, output logic Y);
  assign Y = ~A;
endmodule

module sky130_fd_sc_hd__inv_4 (input logic A, output logic Y);
  assign Y = ~A;
endmodule

module sky130_fd_sc_hd__nor2_2 (input logic A, input logic B, output logic Y);
  assign Y = ~(A | B);
endmodule

module sky130_fd_sc_hd__or2_2 (input logic A, input logic B, output logic X);
  assign X = A | B;
endmodule

module sky130_fd_sc_hd__and2_2 (input logic A, input logic B, output logic X);
  assign X = A & B;
endmodule

module sky130_fd_sc_hd__and2b_1 (input logic A_N, input logic B, output logic X);
  assign X = ~A_N & B;
endmodule

module sky130_fd_sc_hd__and2b_2 (input logic A_N, input logic B, output logic X);
  assign X = ~A_N & B;
endmodule

// Delay step driver
// The nand3_1 of each step charges a MIM capacitor of kazmon_delay, so its output carries one
// step t_no (ns) on both edges. The other cells switch in zero time, which keeps the phases in
// the order and non-overlap that the steps set. A run at another corner sets +t_no=NS.
module sky130_fd_sc_hd__nand3_1 #(parameter real t_no = 4.2) (
  input  logic A,
  input  logic B,
  input  logic C,
  output logic Y
);
  real step = t_no;

  initial void'($value$plusargs("t_no=%f", step));

  always @(A, B, C) Y <= #(step) ~(A & B & C);
endmodule
