`timescale 1ns / 1ps

// Calibration comparator: decides on the strobe's rising edge whether the ramp has passed
// the threshold, and holds the decision. The offset is input-referred and adds to the
// threshold, so a positive offset trips later.
module comparator (
    input  logic strobe,
    input  logic powered,
    input  real  ramp,
    input  real  threshold,
    input  real  offset,
    output logic decision
);

    // the output is low while the comparator is off, as the SR latch's is
    always @(posedge strobe or negedge powered)
        if (!powered)
            decision <= 1'b0;
        else
            decision <= ramp > threshold + offset;

    initial decision = 1'b0;

endmodule
