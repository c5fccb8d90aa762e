module kazmon_seq (clk, k1);
 sky130_fd_sc_hd__buf_2 u_clk_buf (.A(clk),
    .X(clk_buf));
 sky130_fd_sc_hd__nand3_2 \g_step[0].u_drive  (.A(clk_buf),
    .Y(delay[0]));
 sky130_fd_sc_hd__and3_1 _4_ (.A(dec),
    .X(decision));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
