module ldo_seq(clk, reset_n, pd, pgood, refsel, ready, ref_sel, ref_fast);
  input clk;
  input reset_n;
  input pd;
  input pgood;
  input refsel;
  output ready;
  output ref_sel;
  output ref_fast;
  sky130_fd_sc_hd__xor9_1 _1_ (
    .A(pd),
    .X(ready)
  );
endmodule
