`timescale 1ns / 1ns

// Calibration sequencer for the filter's trim code. After reset it holds preset for 512 clock
// cycles so that the floating gates settle, and every rising edge of cal_en runs one
// successive-approximation search at once, inside the preset timer too: preset then stays high
// until both the timer and the search have ended. Each search runs 8 cycles of power-up with
// the replica output held at vcm, 24 of auto-zero, then five bit trials of 38 cycles each, MSB
// first, and a two-cycle final load. Every output comes straight from a flop, because each one
// drives an analog switch.

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       preset,
    output logic       az,
    output logic       rst,
    output logic       step,
    output logic       strobe,
    output logic       cal_pwr,
    output logic       cal_done
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [5:0] POWERUP_LAST = 6'd7;
    localparam logic [5:0] AUTOZERO_LAST = 6'd31;
    localparam logic [5:0] BIT_LAST = 6'd37;
    localparam logic [5:0] LOAD_LAST = 6'd1;
    localparam logic [5:0] RESET_LAST = 6'd3;
    localparam logic [5:0] STROBE_CYCLE = 6'd36;

    // Preset lasts 512 cycles, two of them in the reset synchroniser, so the timer counts 510.
    localparam logic [9:0] TIMER_END = 10'd510;

    typedef enum logic [1:0] {
        IDLE,
        AUTOZERO,
        TRIAL,
        LOAD
    } state_t;

    state_t     state, state_next;
    logic [5:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [4:0] code_next;
    logic [9:0] timer, timer_next;
    logic       done_next;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] enable_sync;
    logic       start;

    // Reset synchroniser
    // rst_n asserts at once but is released two edges later, so that no flop sees the release
    // close to a clock edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // cal_en synchroniser and edge detect
    // The history is cleared by reset, so a cal_en already high at release counts as a rising edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            enable_sync <= '0;
        else
            enable_sync <= {enable_sync[1:0], cal_en};

    assign start = enable_sync[1] && !enable_sync[2];

    // Preset timer
    assign timer_next = (timer == TIMER_END) ? timer : timer + 1'b1;

    // Sequence
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        bit_index_next = bit_index;
        code_next = code;
        done_next = cal_done;

        case (state)
            IDLE: begin
                count_next = '0;
                if (start) begin
                    state_next = AUTOZERO;
                    code_next = MID_CODE;
                    done_next = 1'b0;
                end
            end

            AUTOZERO:
                if (count == AUTOZERO_LAST) begin
                    state_next = TRIAL;
                    count_next = '0;
                    bit_index_next = 3'd4;
                end

            // cmp goes in without a synchroniser because the comparator's latch has held it
            // since the strobe ended, a full cycle before this edge.
            TRIAL:
                if (count == BIT_LAST) begin
                    count_next = '0;
                    if (cmp)
                        code_next[bit_index] = 1'b0;
                    if (bit_index == 0) begin
                        state_next = LOAD;
                    end else begin
                        bit_index_next = bit_index - 1'b1;
                        code_next[bit_index - 1'b1] = 1'b1;
                    end
                end

            LOAD:
                if (count == LOAD_LAST) begin
                    state_next = IDLE;
                    count_next = '0;
                    done_next = 1'b1;
                end
        endcase
    end

    // State and registered outputs
    // Outputs are decoded from the next state, so that each one changes on the edge that starts
    // its cycle.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= '0;
            timer <= '0;
            code <= MID_CODE;
            preset <= 1'b1;
            az <= 1'b0;
            rst <= 1'b0;
            step <= 1'b0;
            strobe <= 1'b0;
            cal_pwr <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            bit_index <= bit_index_next;
            timer <= timer_next;
            code <= code_next;
            preset <= (timer_next != TIMER_END) || (state_next != IDLE);
            az <= state_next == AUTOZERO;
            cal_pwr <= (state_next == AUTOZERO) || (state_next == TRIAL);
            // During power-up rst and az together hold the replica output at vcm.
            rst <= ((state_next == AUTOZERO) && (count_next <= POWERUP_LAST)) ||
                   ((state_next == TRIAL) && (count_next <= RESET_LAST));
            step <= (state_next == TRIAL) && (count_next > RESET_LAST) && (count_next <= STROBE_CYCLE);
            strobe <= (state_next == TRIAL) && (count_next == STROBE_CYCLE);
            cal_done <= done_next;
        end

endmodule
