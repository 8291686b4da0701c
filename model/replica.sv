`timescale 1ns / 1ps

// Calibration replica: integrates the ladder step onto CR while step is high, and rst
// returns its output to vrefl. The ramp is taken from vrefl.
module replica #(
    parameter real CAPACITANCE = 0.625e-12,
    parameter real TIME_STEP = 20e-9
) (
    input  logic tick,
    input  logic powered,
    input  logic rst,
    input  logic step,
    input  real  transconductance,
    input  real  step_voltage,
    output real  ramp
);

    initial ramp = 0.0;

    always @(posedge tick)
        if (powered && rst)
            ramp <= 0.0;
        else if (powered && step)
            ramp <= ramp + TIME_STEP * transconductance * step_voltage / CAPACITANCE;

endmodule
