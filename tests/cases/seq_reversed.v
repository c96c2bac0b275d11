module ldo_seq(ref_fast, ref_sel, ready, refsel, pgood, pd, reset_n, clk);
  output ref_fast;
  output ref_sel;
  output ready;
  input refsel;
  input pgood;
  input pd;
  input reset_n;
  input clk;
  wire _0_;
  wire [1:0] state;
  sky130_fd_sc_hd__inv_1 _1_ (.Y(_0_), .A(pd));
  sky130_fd_sc_hd__dfrtp_1 _2_ (.Q(state[0]), .RESET_B(_0_), .D(pgood), .CLK(clk));
  sky130_fd_sc_hd__dfrtp_1 \stage[1] (.Q(state[1]), .RESET_B(reset_n), .D(1'b1), .CLK(clk));
  sky130_fd_sc_hd__conb_1 _3_ (.LO(_4_), .HI());
  sky130_fd_sc_hd__dlxtn_1 \ref_sel$_DLATCH_N_ (.Q(ref_sel), .GATE_N(_0_), .D(refsel));
  assign ready = state[1];
  assign ref_fast = state[0];
endmodule
