module ldo_seq(clk, reset_n, pd, pgood, refsel, ready, ref_sel, ref_fast);
  input clk;
  input reset_n;
  input pd;
  input pgood;
  input refsel;
  output ready;
  output ref_sel;
  output ref_fast;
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
  sky130_fd_sc_hd__dlxtn_1 \ref_sel$_DLATCH_N_ (
    .D(refsel),
    .GATE_N(_0_),
    .Q(ref_sel)
  );
  assign ready = state[1];
  assign ref_fast = state[0];
endmodule
