module ldo_seq(clk, reset_n, pd, pgood, ready);
  input clk;
  output ready;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(pd
    .Y(ready)
endmodule
