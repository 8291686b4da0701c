`timescale 1ns / 1ps

// Low-pass biquad of two VDBAs. VDBA1 (one unit) integrates vin - vout onto C1, and VDBA2
// (two units) integrates w1 - vout onto C2 and drives vout. Voltages are taken from vcm.
module filter (
    input  logic       tick,
    input  logic [4:0] code,
    input  real        vin,
    output real        z1,
    output real        w1,
    output real        z2,
    output real        vout,
    output logic       beyond_curve
);

    import model_parameters::*;

    real current1, conductance1, current2, conductance2;
    logic beyond1, beyond2;

    assign beyond_curve = beyond1 || beyond2;

    // VDBA1
    transconductor #(.UNITS(1)) unit1 (
        .positive(vin), .negative(vout), .code(code),
        .current(current1), .conductance(conductance1), .beyond_curve(beyond1)
    );

    integrating_node #(.CAPACITANCE(C1), .RESISTANCE(LEAD_RESISTANCE), .TIME_STEP(TIME_STEP)) node1 (
        .tick(tick), .current(current1), .conductance(conductance1), .z(z1)
    );

    buffer #(.GAIN(BUFFER1_GAIN), .POLE(BUFFER1_POLE), .TIME_STEP(TIME_STEP)) buffer1 (
        .tick(tick), .in(z1), .out(w1)
    );

    // VDBA2
    transconductor #(.UNITS(2)) unit2 (
        .positive(w1), .negative(vout), .code(code),
        .current(current2), .conductance(conductance2), .beyond_curve(beyond2)
    );

    integrating_node #(.CAPACITANCE(C2), .RESISTANCE(LEAD_RESISTANCE), .TIME_STEP(TIME_STEP)) node2 (
        .tick(tick), .current(current2), .conductance(conductance2), .z(z2)
    );

    buffer #(.GAIN(BUFFER2_GAIN), .POLE(BUFFER2_POLE), .TIME_STEP(TIME_STEP)) buffer2 (
        .tick(tick), .in(z2), .out(vout)
    );

endmodule
