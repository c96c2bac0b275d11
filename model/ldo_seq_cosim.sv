`timescale 1ns / 1ps

// ldo_seq for d_cosim in ngspice. vlnggen reorders named ports, so the pins
// are packed into one input and one output vector. d_cosim fills a vector
// from its bracket list MSB first, as a Verilog concatenation would:
// [CLK RESET_N PD PGOOD] gives inputs[3] = CLK. The model covers the VREF
// pin's mode, so REFSEL is held low.
module ldo_seq_cosim (
    input  logic [3:0] inputs,
    output logic [0:0] outputs
);

    ldo_seq sequencer (
        .clk    (inputs[3]),
        .reset_n(inputs[2]),
        .pd     (inputs[1]),
        .pgood  (inputs[0]),
        .refsel (1'b0),
        .ready  (outputs[0]),
        .ref_sel(),
        .ref_fast()
    );

endmodule
