`timescale 1ns / 1ps

// Bench of the real-number model: one calibration from reset, then a small step at vin
// (+mode=response) or a list of tones (+mode=tones). Every wait is a count of time steps.
module mellow_quad_bench;

    import model_parameters::*;

    localparam real QUARTER_STEP = TIME_STEP * 1e9 / 4;
    localparam real HALF_CLOCK = CLOCK_PERIOD * 1e9 / 2;
    localparam real PI = 3.14159265358979323846;

    // Reset and cal_en at the transistor bench's times: rst_n rises 40 us in, and cal_en 560 us
    // in, after the 512 cycles of the preset timer.
    localparam int RESET_STEPS = 40 * STEPS_PER_CLOCK;
    localparam int ENABLE_STEPS = 520 * STEPS_PER_CLOCK;
    localparam int CALIBRATION_LIMIT = 400 * STEPS_PER_CLOCK;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       tick = 1'b0;
    real        vin = 0.0;
    real        vout, ramp;
    logic [4:0] code;
    logic       preset, az, rst, step, strobe, cal_pwr, cal_done, beyond_curve;

    mellow_quad_model model (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .tick(tick), .vin(vin), .vout(vout), .ramp(ramp),
        .code(code), .preset(preset), .az(az), .rst(rst), .step(step), .strobe(strobe),
        .cal_pwr(cal_pwr), .cal_done(cal_done), .beyond_curve(beyond_curve)
    );

    // Time base
    // Each step updates the integrating nodes and the replica on the rising edge of tick and
    // the buffers half a step later on its falling edge. The staggered updates cancel the lag
    // of each forward step to first order, so that the loop keeps its phase. Every edge of
    // tick falls a quarter step off the clock edges, and the bench acts between them.
    always #(HALF_CLOCK) clk = ~clk;

    initial
        forever begin
            #(QUARTER_STEP) tick = 1'b1;
            #(2 * QUARTER_STEP) tick = 1'b0;
            #(QUARTER_STEP);
        end

    int beyond_steps = 0;

    always @(negedge tick)
        if (beyond_curve)
            beyond_steps++;

    // the bench acts a quarter step after the nodes update, before the buffers do
    task automatic wait_steps(input int count);
        repeat (count) @(posedge tick);
        #(QUARTER_STEP);
    endtask

    function automatic real realtime_seconds();
        return $realtime * 1e-9;
    endfunction

    // Stimulus
    string mode, out_name, plan_name;
    int    out_file, plan_file, response_steps, fields, index;
    real   step_amplitude, enable_time, done_time, amplitude, frequency;
    int    settle_steps, record_steps, decimation;

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode= given (response or tones)");
        if (!$value$plusargs("out=%s", out_name))
            $fatal(1, "no +out= given");
        out_file = $fopen(out_name, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %0s", out_name);

        // calibration from reset
        wait_steps(RESET_STEPS);
        rst_n = 1'b1;
        wait_steps(ENABLE_STEPS);
        cal_en = 1'b1;
        enable_time = realtime_seconds();
        fork : calibration
            begin
                @(posedge cal_done);
                done_time = realtime_seconds();
                disable calibration;
            end
            begin
                wait_steps(CALIBRATION_LIMIT);
                $fatal(1, "cal_done did not rise within %0d clock cycles of cal_en",
                       CALIBRATION_LIMIT / STEPS_PER_CLOCK);
            end
        join
        wait_steps(STEPS_PER_CLOCK);
        cal_en = 1'b0;
        $display("code = %0d", code);
        $display("cal_cycles = %.4f", (done_time - enable_time) / CLOCK_PERIOD);

        // small step at vin, vout at every step from the edge on
        if (mode == "response") begin
            if (!$value$plusargs("response_steps=%d", response_steps) || response_steps < 2)
                $fatal(1, "+response_steps= must give at least 2 steps");
            if (!$value$plusargs("step_amplitude=%f", step_amplitude) || step_amplitude == 0.0)
                $fatal(1, "+step_amplitude= must give a non-zero step in volts");
            wait_steps(10 * STEPS_PER_CLOCK);
            $fdisplay(out_file, "step_amplitude_v %.9e time_step_s %.9e", step_amplitude, TIME_STEP);
            vin = step_amplitude;
            for (int sample = 0; sample < response_steps; sample++) begin
                $fdisplay(out_file, "%.12e", vout);
                wait_steps(1);
            end

        // tones, one plan line each: amplitude, frequency, steps to settle, steps to record, decimation
        end else if (mode == "tones") begin
            if (!$value$plusargs("plan=%s", plan_name))
                $fatal(1, "no +plan= given for the tones");
            plan_file = $fopen(plan_name, "r");
            if (plan_file == 0)
                $fatal(1, "cannot read %0s", plan_name);
            index = 0;
            while (!$feof(plan_file)) begin
                fields = $fscanf(plan_file, "%f %f %d %d %d\n", amplitude, frequency, settle_steps, record_steps,
                                 decimation);
                if (fields != 5)
                    break;
                beyond_steps = 0;
                $fdisplay(out_file, "tone %0d amplitude_v %.9e frequency_hz %.9e", index, amplitude, frequency);
                for (int sample = 0; sample < settle_steps + record_steps; sample++) begin
                    vin = amplitude * $sin(2.0 * PI * frequency * sample * TIME_STEP);
                    if (sample >= settle_steps && (sample - settle_steps) % decimation == 0)
                        $fdisplay(out_file, "%.9e %.12e %.12e", (sample - settle_steps) * TIME_STEP, vin, vout);
                    wait_steps(1);
                end
                $fdisplay(out_file, "end %0d beyond_curve_steps %0d", index, beyond_steps);
                index++;
            end
            $fclose(plan_file);
            if (index == 0)
                $fatal(1, "the plan %0s holds no tone", plan_name);
        end else begin
            $fatal(1, "unknown +mode=%0s", mode);
        end

        $fclose(out_file);
        $display("finished");
        $finish;
    end

endmodule
