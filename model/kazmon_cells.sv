// Kazmon sequencer cells

`timescale 1ns/1ps

module sky130_fd_sc_hd__buf_2 (input logic A, output logic X);
  assign X = A;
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
