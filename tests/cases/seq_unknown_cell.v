module ldo_seq(clk, reset_n, pd, pgood, ready);
  input clk;
  input reset_n;
  input pd;
  input pgood;
  output ready;
  sky130_fd_sc_hd__xor9_1 _1_ (
    .A(pd),
    .X(ready)
  );
endmodule
