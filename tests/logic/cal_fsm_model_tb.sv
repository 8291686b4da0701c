`timescale 1ns / 1ps

// Self-checking bench: cal_fsm with the model's real-number replica and comparator, over
// targets across the code range, comparator offsets, and cal_en and reset at awkward times

module cal_fsm_model_tb;

    localparam real PERIOD = 1000.0;
    localparam int  STEPS_PER_CLOCK = 50;
    localparam real TIME_STEP = PERIOD * 1e-9 / STEPS_PER_CLOCK;
    localparam real QUARTER_STEP = PERIOD / STEPS_PER_CLOCK / 4;
    localparam int  PRESET_EDGES = 512;
    localparam int  CYCLE_LIMIT = 250;
    localparam int  IDLE_CYCLES = 40;

    // cal_en reaches the FSM through two synchroniser flops and an edge detect, so preset can
    // rise no sooner than the third clock edge after the pin's edge.
    localparam int  SYNC_EDGES = 3;

    // Replica of the hand calculation: two units on the divider 0.49, gm/Id 32 /V on half the
    // tail, (23 + code) LSB of 30/39.5 nA in the trial tail, CR 0.625 pF, th - vrefl 0.25 V
    localparam real LSB_GM = 2 * 0.49 * 16 * 30e-9 / 39.5;
    localparam real CAPACITANCE = 0.625e-12;
    localparam real THRESHOLD = 0.25;
    localparam real INTEGRATION = 32 * PERIOD * 1e-9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       tick = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       preset, az, rst, step, strobe, cal_pwr, cal_done;
    real        transconductance;
    real        step_voltage = 10e-3;
    real        offset = 0.0;
    real        ramp;

    cal_fsm fsm (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cmp(cmp), .code(code),
        .preset(preset), .az(az), .rst(rst), .step(step), .strobe(strobe),
        .cal_pwr(cal_pwr), .cal_done(cal_done)
    );

    replica #(.CAPACITANCE(CAPACITANCE), .TIME_STEP(TIME_STEP)) trim_replica (
        .tick(tick), .powered(cal_pwr), .rst(rst), .step(step),
        .transconductance(transconductance), .step_voltage(step_voltage), .ramp(ramp)
    );

    comparator trim_comparator (
        .strobe(strobe), .powered(cal_pwr), .ramp(ramp),
        .threshold(THRESHOLD), .offset(offset), .decision(cmp)
    );

    always @(code)
        transconductance = LSB_GM * (23 + code);

    // Time base, as in the model's bench
    always #(PERIOD / 2) clk = ~clk;

    initial
        forever begin
            #(QUARTER_STEP) tick = 1'b1;
            #(2 * QUARTER_STEP) tick = 1'b0;
            #(QUARTER_STEP);
        end

    task automatic wait_steps(input int count);
        repeat (count) @(posedge tick);
        #(QUARTER_STEP);
    endtask

    task automatic wait_cycles(input int count);
        wait_steps(count * STEPS_PER_CLOCK);
    endtask

    // Monitors
    // edges counts rising clock edges since rst_n rose, and the preset timer ends on the 512th.
    int  edges = 0;
    int  done_edges = 0;
    real done_time = 0.0;
    logic watch_preset = 1'b0;
    logic watch_idle = 1'b0;
    int  preset_drops = 0;
    int  idle_violations = 0;
    logic watch_timer = 1'b0;
    int  timer_drops = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            edges = 0;
        else
            edges++;

    always @(posedge cal_done) begin
        done_edges++;
        done_time = $realtime;
    end

    always @(negedge tick) begin
        if (watch_preset && preset !== 1'b1)
            preset_drops++;
        if (watch_idle && (cal_pwr !== 1'b0 || step !== 1'b0 || strobe !== 1'b0 || az !== 1'b0 || rst !== 1'b0))
            idle_violations++;
        if (watch_timer && edges < PRESET_EDGES && preset !== 1'b1)
            timer_drops++;
    end

    // preset is watched from the synchroniser's latency after cal_en until cal_done
    task automatic watch_preset_from_sync();
        preset_drops = 0;
        fork
            begin
                repeat (SYNC_EDGES) @(posedge clk);
                #(QUARTER_STEP) watch_preset = 1'b1;
            end
        join_none
    endtask

    // Checks
    int checks = 0;
    int failures = 0;
    int cases = 0;

    task automatic check(input string name, input logic passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("miss: %0s: %0s", name, detail);
        end
    endtask

    // Targets
    // The aim is the filter code at which the replica, whose tail is half an LSB below the
    // filter's, ramps exactly to the threshold. The step sets it.
    function automatic real ramp_per_code();
        return LSB_GM * step_voltage * INTEGRATION / CAPACITANCE;
    endfunction

    function automatic real step_for_aim(input real aim);
        return THRESHOLD * CAPACITANCE / (LSB_GM * (23.5 + aim) * INTEGRATION);
    endfunction

    // A search rounds the aim that the offset leaves. An aim within 1e-6 of a half code is a
    // tie, and either neighbour passes, because the ramp of the upper one meets the threshold
    // exactly and the comparator may go either way.
    task automatic expected_codes(output int low, output int high);
        real aim;
        aim = (THRESHOLD + offset) / ramp_per_code() - 23.0 - 0.5;
        low = $floor(aim + 0.5);
        high = low;
        if (aim - $floor(aim) > 0.5 - 1e-6 && aim - $floor(aim) < 0.5 + 1e-6) begin
            low = $floor(aim);
            high = low + 1;
        end
        low = (low < 0) ? 0 : (low > 31) ? 31 : low;
        high = (high < 0) ? 0 : (high > 31) ? 31 : high;
    endtask

    // One calibration and its checks. Every search starts on its own cal_en edge, inside the
    // preset timer too, and cal_done counts from that edge.
    task automatic finish_calibration(input string name, input real enable_time, input int first_done);
        int  low, high, step_count;
        real cycles;
        expected_codes(low, high);
        step_count = 0;
        while (done_edges == first_done && step_count < (PRESET_EDGES + 2 * CYCLE_LIMIT) * STEPS_PER_CLOCK) begin
            wait_steps(1);
            step_count++;
        end
        watch_preset = 1'b0;
        cases++;

        check(name, done_edges == first_done + 1, "cal_done did not rise");
        cycles = (done_time - enable_time) / PERIOD;
        check(name, done_edges == first_done + 1 && cycles <= CYCLE_LIMIT && cycles > 0,
              $sformatf("cal_done came %.2f cycles after the cal_en edge", cycles));
        check(name, code >= low && code <= high,
              $sformatf("code %0d, where %0d%0s was expected", code, low, (high != low) ? $sformatf(" or %0d", high) : ""));
        check(name, preset_drops == 0,
              $sformatf("preset was low for %0d steps between the synchronised cal_en and cal_done", preset_drops));

        // powered down afterwards, with no second search
        cal_en = 1'b0;
        idle_violations = 0;
        watch_idle = 1'b1;
        wait_cycles(IDLE_CYCLES);
        watch_idle = 1'b0;
        check(name, idle_violations == 0 && cal_done === 1'b1,
              $sformatf("calibration blocks on for %0d steps after cal_done, cal_done %b", idle_violations, cal_done));
    endtask

    task automatic calibrate(input string name, input real aim, input real offset_codes);
        real enable_time;
        int  first_done;
        step_voltage = step_for_aim(aim);
        offset = offset_codes * ramp_per_code();
        first_done = done_edges;
        cal_en = 1'b1;
        enable_time = $realtime;
        watch_preset_from_sync();
        finish_calibration(name, enable_time, first_done);
    endtask

    // reset, then wait until the preset timer has ended
    task automatic reset_and_wait(input int after_timer);
        rst_n = 1'b0;
        wait_cycles(5);
        rst_n = 1'b1;
        while (edges < PRESET_EDGES + after_timer)
            wait_steps(1);
    endtask

    // Cases
    initial begin
        real enable_time, aim;
        int  first_done;
        logic [4:0] previous_code;

        wait_cycles(10);
        reset_and_wait(5);

        // every code and every half code between them, and beyond both ends of the range
        for (int twice = -2; twice <= 64; twice++) begin
            aim = twice / 2.0;
            calibrate($sformatf("aim %.1f", aim), aim, 0.0);
        end

        // comparator offsets of both signs, each large enough to move the code by one
        for (int target = 0; target < 32; target += 3) begin
            calibrate($sformatf("aim %.1f, offset +0.4 LSB", target + 0.3), target + 0.3, 0.4);
            calibrate($sformatf("aim %.1f, offset -0.4 LSB", target + 0.7), target + 0.7, -0.4);
        end
        offset = 0.0;

        // a second calibration after the first, at a new target
        calibrate("first of two, aim 5", 5.0, 0.0);
        calibrate("second of two, aim 27", 27.0, 0.0);

        // cal_en during a calibration is ignored
        step_voltage = step_for_aim(12.0);
        first_done = done_edges;
        cal_en = 1'b1;
        enable_time = $realtime;
        watch_preset_from_sync();
        wait_cycles(100);
        cal_en = 1'b0;
        wait_cycles(20);
        cal_en = 1'b1;
        finish_calibration("second cal_en during a calibration", enable_time, first_done);

        // a glitch between two clock edges is never sampled
        previous_code = code;
        first_done = done_edges;
        @(posedge clk);
        #(PERIOD / 10) cal_en = 1'b1;
        #(PERIOD * 3 / 10) cal_en = 1'b0;
        idle_violations = 0;
        watch_idle = 1'b1;
        wait_cycles(300);
        watch_idle = 1'b0;
        cases++;
        check("glitch between clock edges", idle_violations == 0 && done_edges == first_done &&
              cal_done === 1'b1 && code == previous_code,
              $sformatf("%0d steps with calibration blocks on, code %0d from %0d", idle_violations, code, previous_code));

        // a glitch across a clock edge is an edge, and runs one calibration
        step_voltage = step_for_aim(20.0);
        first_done = done_edges;
        @(posedge clk);
        #(PERIOD * 8 / 10) cal_en = 1'b1;
        enable_time = $realtime;
        watch_preset_from_sync();
        #(PERIOD * 4 / 10) cal_en = 1'b0;
        wait_steps(1);
        finish_calibration("glitch across a clock edge", enable_time, first_done);

        // reset in the middle of a calibration
        step_voltage = step_for_aim(7.0);
        cal_en = 1'b1;
        wait_cycles(120);
        rst_n = 1'b0;
        wait_steps(1);
        cases++;
        check("reset during a calibration", cal_pwr === 1'b0 && step === 1'b0 && strobe === 1'b0 && az === 1'b0 &&
              rst === 1'b0 && cal_done === 1'b0 && preset === 1'b1 && code === 5'd16,
              $sformatf("outputs in reset: cal_pwr %b step %b strobe %b az %b rst %b cal_done %b preset %b code %0d",
                        cal_pwr, step, strobe, az, rst, cal_done, preset, code));
        cal_en = 1'b0;
        timer_drops = 0;
        watch_timer = 1'b1;
        wait_cycles(5);
        rst_n = 1'b1;

        // cal_en during the preset timer, with a second edge while its search runs: the search
        // starts on the first edge and ends long before the timer, which still holds preset
        wait_cycles(100);
        step_voltage = step_for_aim(7.0);
        first_done = done_edges;
        cal_en = 1'b1;
        enable_time = $realtime;
        watch_preset_from_sync();
        wait_cycles(3);
        cal_en = 1'b0;
        wait_cycles(3);
        cal_en = 1'b1;
        finish_calibration("cal_en during the preset timer", enable_time, first_done);
        while (edges < PRESET_EDGES + 2)
            wait_steps(1);
        watch_timer = 1'b0;
        check("cal_en during the preset timer", timer_drops == 0 && preset === 1'b0 && done_edges == first_done + 1,
              $sformatf("preset low for %0d steps before the timer ended, preset %b two cycles after it, %0d searches",
                        timer_drops, preset, done_edges - first_done));

        // after a second reset, cal_en two cycles before the timer ends: preset holds from the
        // timer into the search, until cal_done
        rst_n = 1'b0;
        timer_drops = 0;
        watch_timer = 1'b1;
        wait_cycles(5);
        rst_n = 1'b1;
        while (edges < PRESET_EDGES - 2)
            wait_steps(1);
        step_voltage = step_for_aim(29.0);
        first_done = done_edges;
        cal_en = 1'b1;
        enable_time = $realtime;
        watch_preset_from_sync();
        finish_calibration("cal_en two cycles before the timer ends", enable_time, first_done);
        watch_timer = 1'b0;
        check("cal_en two cycles before the timer ends", timer_drops == 0,
              $sformatf("preset low for %0d steps before the timer ended", timer_drops));

        // and one more after that, on its own edge
        calibrate("after the one inside the timer, aim 2.5", 2.5, 0.0);

        $display("logic bench: %0d cases, %0d checks", cases, checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on the whole run, by simulated time
    initial begin
        #(400000.0 * PERIOD);
        $fatal(1, "logic bench ran past 400000 cycles");
    end

endmodule
