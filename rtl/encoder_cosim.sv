// Wrapper that presents the encoder to ngspice d_cosim as one input and one output vector.

`timescale 1ns / 1ps

// The Icarus shim packs each port into one 32-bit VPI word, so the 65 input
// bits are split over ports of 32 bits or fewer. d_cosim joins the ports in
// this order, MSB first, into a single vector {clk, rst_n, therm[62:0]}.
module encoder_cosim (
    input  logic [1:0]  control,     // {clk, rst_n}
    input  logic [30:0] therm_high,  // therm[62:32]
    input  logic [31:0] therm_low,   // therm[31:0]
    output logic [5:0]  code
);

    encoder core (
        .clk   (control[1]),
        .rst_n (control[0]),
        .therm ({therm_high, therm_low}),
        .code  (code)
    );

endmodule
