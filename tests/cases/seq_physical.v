module ldo_seq (clk,
    pd,
    pgood,
    ready,
    reset_n);
 input clk;
 input pd;
 input pgood;
 output ready;
 input reset_n;

 sky130_fd_sc_hd__dfrtp_1 ready_reg (.CLK(clk),
    .D(pgood),
    .RESET_B(reset_n),
    .Q(ready));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_4 ();
endmodule
