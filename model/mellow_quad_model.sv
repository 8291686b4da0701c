`timescale 1ns / 1ps

// mellow-quad as a real-number model: the biquad, the calibration replica and comparator, and
// the calibration FSM itself, which sets the code of every tail
module mellow_quad_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       tick,
    input  real        vin,
    output real        vout,
    output real        ramp,
    output logic [4:0] code,
    output logic       preset,
    output logic       az,
    output logic       rst,
    output logic       step,
    output logic       strobe,
    output logic       cal_pwr,
    output logic       cal_done,
    output logic       beyond_curve
);

    import model_parameters::*;

    real  z1, w1, z2;
    real  replica_gm;
    logic cmp;

    cal_fsm fsm (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cmp(cmp), .code(code),
        .preset(preset), .az(az), .rst(rst), .step(step), .strobe(strobe),
        .cal_pwr(cal_pwr), .cal_done(cal_done)
    );

    filter biquad (
        .tick(tick), .code(code), .vin(vin),
        .z1(z1), .w1(w1), .z2(z2), .vout(vout), .beyond_curve(beyond_curve)
    );

    // calibration
    always @(code)
        replica_gm = replica_transconductance(code);

    replica #(.CAPACITANCE(CR), .TIME_STEP(TIME_STEP)) trim_replica (
        .tick(tick), .powered(cal_pwr), .rst(rst), .step(step),
        .transconductance(replica_gm), .step_voltage(model_parameters::STEP_VOLTAGE), .ramp(ramp)
    );

    comparator trim_comparator (
        .strobe(strobe), .powered(cal_pwr), .ramp(ramp),
        .threshold(model_parameters::THRESHOLD), .offset(model_parameters::COMPARATOR_OFFSET), .decision(cmp)
    );

endmodule
