module ldo_seq(clk, reset_n, pd, pgood, ready);
  input clk;
  input reset_n;
  input pd;
  input pgood;
  output ready;
  wire _0_;
  wire [1:0] state;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(pd),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(pgood),
    .RESET_B(_0_),
    .Q(state[0])
  );
  sky130_fd_sc_hd__dfrtp_1 \stage[1] (
    .CLK(clk),
    .D(1'b1),
    .RESET_B(reset_n),
    .Q(state[1])
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(),
    .LO(_4_)
  );
  assign ready = state[1];
endmodule
