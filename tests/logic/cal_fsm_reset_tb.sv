`timescale 1ns / 1ns

// Reset test for cal_fsm: counts output bits that are X or Z at every clock edge after the first reset

module cal_fsm_reset_tb;

    localparam int PERIOD = 1000;
    localparam int MIN_SAMPLES = 2000;
    localparam logic [4:0] TARGET = 5'd11;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       cal_en = 1'bx;
    logic       cmp;
    logic [4:0] code;
    logic       preset, az, rst, step, strobe, cal_pwr, cal_done;

    logic       reset_seen = 1'b0;
    int         unknown_bits = 0;
    int         samples = 0;
    int         calibrations = 0;

    cal_fsm dut (
        .clk(clk),
        .rst_n(rst_n),
        .cal_en(cal_en),
        .cmp(cmp),
        .code(code),
        .preset(preset),
        .az(az),
        .rst(rst),
        .step(step),
        .strobe(strobe),
        .cal_pwr(cal_pwr),
        .cal_done(cal_done)
    );

    // Comparator stand-in
    // cmp is left unknown while the calibration blocks are off, so any use of it outside a trial
    // shows up as an unknown output.
    assign cmp = (cal_pwr === 1'b1) ? (code > TARGET) : 1'bx;

    function automatic int count_unknown(input logic [11:0] value);
        int total = 0;
        for (int i = 0; i < 12; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                total++;
        return total;
    endfunction

    // Sampling on both clock edges
    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(clk)
        if (reset_seen && (clk === 1'b0 || clk === 1'b1)) begin
            samples++;
            unknown_bits += count_unknown({cal_done, cal_pwr, strobe, step, rst, az, preset, code});
        end

    always @(posedge cal_done)
        calibrations++;

    // Stimulus
    // The clock stays unknown until reset has been asserted, and releases fall between edges.
    initial begin
        #(3 * PERIOD / 2) rst_n = 1'b0;
        #(PERIOD / 2) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        #(3 * PERIOD + 300) cal_en = 1'b0;
        #(7 * PERIOD) rst_n = 1'b1;

        // first calibration asked for while the preset timer runs; it starts on its edge
        #(40 * PERIOD) cal_en = 1'b1;
        #(300 * PERIOD) cal_en = 1'b0;

        // second one after the first is done
        #(600 * PERIOD) cal_en = 1'b1;
        #(100 * PERIOD) cal_en = 1'b0;

        // reset in the middle of that calibration, then a third one inside the new timer
        #(20 * PERIOD + 700) rst_n = 1'b0;
        #(5 * PERIOD) rst_n = 1'b1;
        #(20 * PERIOD) cal_en = 1'b1;
        #(800 * PERIOD);

        $display("reset test: %0d samples of 12 output bits, %0d calibrations", samples, calibrations);
        if (samples < MIN_SAMPLES || calibrations < 2)
            $fatal(1, "reset test did not run its sequence");
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
