module ldo_seq (clk,
    pd,
    pgood,
    ready,
    ref_fast,
    ref_sel,
    refsel,
    reset_n);
 input clk;
 input pd;
 input pgood;
 output ready;
 output ref_fast;
 output ref_sel;
 input refsel;
 input reset_n;

 sky130_fd_sc_hd__dfrtp_1 ready_reg (.CLK(clk),
    .D(pgood),
    .RESET_B(reset_n),
    .Q(ready));
 sky130_fd_sc_hd__dfrtp_1 ref_fast_reg (.CLK(clk),
    .D(refsel),
    .RESET_B(reset_n),
    .Q(ref_fast));
 sky130_fd_sc_hd__dlxtn_1 ref_sel_latch (.D(refsel),
    .GATE_N(reset_n),
    .Q(ref_sel));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_4 ();
endmodule
