`timescale 1ns / 1ns

// Sequence check for cal_fsm: every output, every cycle, against a cycle-indexed reference

module cal_fsm_sequence_tb;

    localparam int PERIOD = 1000;
    localparam int PRESET_EDGES = 512;
    localparam int CAL_LENGTH = 224;
    localparam int MAX_CYCLES = 6000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       preset, az, rst, step, strobe, cal_pwr, cal_done;
    logic [4:0] target = '0;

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

    // Comparator stand-in: the ramp ends above vrefh when the trial code is above the target
    assign cmp = code > target;

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // cal_cycle is the cycle of the calibration (0 to 223) or -1 when idle, and edges counts
    // rising edges since rst_n rose.
    int         edges = 0;
    int         cal_cycle = -1;
    logic       ref_done = 1'b0;
    logic [4:0] ref_code = 5'd16;
    logic [3:0] pin_history = '0;

    function automatic logic [11:0] expected();
        logic busy, in_trial;
        int   phase;
        busy = cal_cycle >= 0;
        in_trial = busy && cal_cycle >= 32 && cal_cycle < 222;
        phase = in_trial ? (cal_cycle - 32) % 38 : -1;
        return {ref_done,
                busy && cal_cycle < 222,
                in_trial && phase == 36,
                in_trial && phase >= 4 && phase <= 36,
                (in_trial && phase < 4) || (busy && cal_cycle < 8),
                busy && cal_cycle < 32,
                !rst_n || busy || edges < PRESET_EDGES,
                ref_code};
    endfunction

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            edges = 0;
            cal_cycle = -1;
            ref_done = 1'b0;
            ref_code = 5'd16;
            pin_history = '0;
        end else begin
            int bit_index;
            edges++;

            // The synchronisers ignore cal_en for the two edges in which reset is still released.
            pin_history = {pin_history[2:0], cal_en && edges > 2};

            if (cal_cycle >= 32 && cal_cycle < 222 && (cal_cycle - 32) % 38 == 37) begin
                bit_index = 4 - (cal_cycle - 32) / 38;
                if (ref_code > target)
                    ref_code[bit_index] = 1'b0;
                if (bit_index > 0)
                    ref_code[bit_index - 1] = 1'b1;
            end

            if (cal_cycle == CAL_LENGTH - 1) begin
                cal_cycle = -1;
                ref_done = 1'b1;
            end else if (cal_cycle >= 0) begin
                cal_cycle++;
            end else if (pin_history[2] && !pin_history[3]) begin
                // A search starts on the synchronised edge, inside the preset timer too.
                cal_cycle = 0;
                ref_done = 1'b0;
                ref_code = 5'd16;
            end
        end

    // Comparison
    // Only known values are compared here, because unknown outputs are counted by the reset test.
    int mismatches = 0;
    int checked = 0;

    always @(negedge clk) begin
        logic [11:0] actual, wanted;
        logic        differs;
        actual = {cal_done, cal_pwr, strobe, step, rst, az, preset, code};
        wanted = expected();
        differs = 1'b0;
        for (int i = 0; i < 12; i++)
            if (!$isunknown(actual[i]) && actual[i] !== wanted[i])
                differs = 1'b1;
        checked++;
        if (differs) begin
            mismatches++;
            if (mismatches <= 20)
                $display("sequence mismatch at %0t ns: outputs %b, reference %b", $time, actual, wanted);
        end
    end

    // Calibration runs
    logic [8:0][4:0] goals = {5'd31, 5'd30, 5'd21, 5'd17, 5'd16, 5'd15, 5'd10, 5'd1, 5'd0};

    int   calibrations = 0;
    int   failed_runs = 0;
    real  enable_time = 0.0;
    real  done_time = 0.0;

    always @(posedge cal_done)
        done_time = $realtime;

    task automatic calibrate(input logic [4:0] goal, input int offset);
        real cycles;
        target = goal;
        @(posedge clk);
        #(offset) cal_en = 1'b1;
        enable_time = $realtime;

        // a second edge in the middle of the run must be ignored
        repeat (100) @(posedge clk);
        #(PERIOD / 4) cal_en = 1'b0;
        repeat (20) @(posedge clk);
        #(PERIOD / 4) cal_en = 1'b1;

        repeat (CAL_LENGTH - 110) @(posedge clk);
        #1;
        cycles = (done_time - enable_time) / PERIOD;
        calibrations++;
        $display("sequence: target %0d, code %0d, %0.1f cycles from cal_en to cal_done", goal, code, cycles);
        if (cal_done !== 1'b1 || code !== goal || cycles <= 226.0 || cycles > 227.0)
            failed_runs++;
        cal_en = 1'b0;
        repeat (30) @(posedge clk);
    endtask

    // cal_en inside the preset timer: the search starts on the edge, a second edge soon after it
    // adds nothing, and preset holds until both the timer and the search have ended.
    task automatic calibrate_in_timer(input logic [4:0] goal, input int offset);
        real cycles;
        target = goal;
        @(posedge clk);
        #(offset) cal_en = 1'b1;
        enable_time = $realtime;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) cal_en = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) cal_en = 1'b1;

        while (edges < PRESET_EDGES + 4 || cal_cycle >= 0)
            @(posedge clk);
        #1;
        cycles = (done_time - enable_time) / PERIOD;
        calibrations++;
        $display("sequence: target %0d, code %0d, %0.1f cycles from cal_en inside the preset timer to cal_done",
                 goal, code, cycles);
        if (cal_done !== 1'b1 || code !== goal || cycles <= 226.0 || cycles > 227.0)
            failed_runs++;
        cal_en = 1'b0;
        repeat (30) @(posedge clk);
    endtask

    initial begin
        // reset released between edges
        #(10 * PERIOD + 300) rst_n = 1'b1;

        // calibration asked for inside the preset timer
        repeat (60) @(posedge clk);
        calibrate_in_timer(5'd21, 300);

        for (int i = 0; i < 9; i++)
            calibrate(goals[i], 50 + 100 * i);

        // reset during a calibration, with cal_en held high through the release
        target = 5'd6;
        @(posedge clk);
        #(PERIOD / 3) cal_en = 1'b1;
        repeat (150) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        while (edges < PRESET_EDGES + CAL_LENGTH + 4)
            @(posedge clk);
        #1;
        $display("sequence: target 6, code %0d after cal_en was held high through reset", code);
        if (cal_done !== 1'b1 || code !== 5'd6)
            failed_runs++;
        cal_en = 1'b0;

        // calibration asked for a few cycles before the preset timer ends, after a second reset
        repeat (30) @(posedge clk);
        #(PERIOD / 3) rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;
        while (edges < PRESET_EDGES - 6)
            @(posedge clk);
        calibrate_in_timer(5'd9, 700);

        $display("sequence check: %0d calibrations, %0d failed, %0d cycles compared, %0d mismatching",
                 calibrations + 1, failed_runs, checked, mismatches);
        if (mismatches > 0 || failed_runs > 0 || calibrations != 11)
            $fatal(1, "sequence check failed");
        $finish;
    end

    initial begin
        #(MAX_CYCLES * PERIOD);
        $fatal(1, "sequence check ran past %0d cycles", MAX_CYCLES);
    end

endmodule
