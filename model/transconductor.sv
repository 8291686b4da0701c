`timescale 1ns / 1ps

// Filter transconductor: UNITS quasi-floating-gate units in parallel between two input pins
module transconductor #(
    parameter int UNITS = 1
) (
    input  real        positive,
    input  real        negative,
    input  logic [4:0] code,
    output real        current,
    output real        conductance,
    output logic       beyond_curve
);

    import model_parameters::*;

    real transconductance [0:31];
    real output_conductance [0:31];
    real curve_gain_table [0:31][0:CURVE_POINTS - 1];
    real curve_square [0:CURVE_POINTS - 1];
    real curve_limit;
    logic loaded = 1'b0;

    // Tables from the parameter package
    initial begin
        for (int point = 0; point < CURVE_POINTS; point++)
            curve_square[point] = curve_input(point) ** 2;
        curve_limit = curve_input(CURVE_POINTS - 1);
        for (int level = 0; level < 32; level++) begin
            transconductance[level] = unit_transconductance(level);
            output_conductance[level] = unit_conductance(level);
            for (int point = 0; point < CURVE_POINTS; point++)
                curve_gain_table[level][point] = curve_gain(level * CURVE_POINTS + point);
        end
        loaded = 1'b1;
    end

    // Compression f(v) = v s(|v|), with s linear in v squared between the curve's points
    // Past the last point the current stays at its last level, as a pair whose tail has fully
    // switched does. beyond_curve flags it, so that a record can count it.
    function automatic real compression(input int level, input real voltage);
        real square, gain;
        int  point;
        square = voltage * voltage;
        if (square >= curve_square[CURVE_POINTS - 1])
            return ((voltage < 0.0) ? -curve_limit : curve_limit) * curve_gain_table[level][CURVE_POINTS - 1];
        point = 0;
        while (curve_square[point + 1] < square)
            point++;
        gain = curve_gain_table[level][point] + (curve_gain_table[level][point + 1] - curve_gain_table[level][point]) *
               (square - curve_square[point]) / (curve_square[point + 1] - curve_square[point]);
        return voltage * gain;
    endfunction

    // i = gm(code) x divider x f(v)
    always @(positive, negative, code, loaded)
        if (loaded) begin
            current = UNITS * transconductance[code] * DIVIDER * compression(code, positive - negative);
            conductance = UNITS * output_conductance[code];
            beyond_curve = (positive - negative) ** 2 >= curve_square[CURVE_POINTS - 1];
        end else begin
            current = 0.0;
            conductance = 0.0;
            beyond_curve = 1'b0;
        end

endmodule
