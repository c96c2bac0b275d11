module ldo_seq(ready, pgood, pd, reset_n, clk);
  output ready;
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
  assign ready = state[1];
endmodule
