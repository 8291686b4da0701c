`timescale 1ns / 1ps

// Buffer W = gain x Z behind one pole, stepped exactly for a held input
module buffer #(
    parameter real GAIN = 1.0,
    parameter real POLE = 300e3,
    parameter real TIME_STEP = 20e-9
) (
    input  logic tick,
    input  real  in,
    output real  out
);

    localparam real PI = 3.14159265358979323846;
    localparam real SETTLING = 1.0 - $exp(-2.0 * PI * POLE * TIME_STEP);

    initial out = 0.0;

    always @(negedge tick)
        out <= out + SETTLING * (GAIN * in - out);

endmodule
