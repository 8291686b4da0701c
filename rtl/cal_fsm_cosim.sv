`timescale 1ns / 1ns

// cal_fsm with one input and one output vector for ngspice d_cosim

module cal_fsm_cosim (
    input  logic [3:0]  inputs,
    output logic [11:0] outputs
);

    cal_fsm fsm (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .cal_en(inputs[2]),
        .cmp(inputs[3]),
        .code(outputs[4:0]),
        .preset(outputs[5]),
        .az(outputs[6]),
        .rst(outputs[7]),
        .step(outputs[8]),
        .strobe(outputs[9]),
        .cal_pwr(outputs[10]),
        .cal_done(outputs[11])
    );

endmodule
