// bedrock-rail hard macro: black box for a chip's gate netlist
(* blackbox *)
module ldo_top (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
    inout VDDL,
`endif
    input VREF,
    output OUT,
    input PD,
    input CLK,
    input RESET_N,
    output READY,
    output PGOOD,
    input REFSEL,
    input TRIM0,
    input TRIM1,
    input TRIM2,
    input TRIM3,
    input TRIM4
);
endmodule
