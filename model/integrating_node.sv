`timescale 1ns / 1ps

// Integrating node Z: the phase-lead resistor in series with the capacitor, loaded by the
// units' output conductance. Voltages are taken from vcm.
module integrating_node #(
    parameter real CAPACITANCE = 5e-12,
    parameter real RESISTANCE = 0.0,
    parameter real TIME_STEP = 20e-9
) (
    input  logic tick,
    input  real  current,
    input  real  conductance,
    output real  z
);

    real capacitor = 0.0;
    real charging;

    // Z sits above the capacitor by R times the current into it, and the units' own
    // conductance sees Z, so the charging current is solved from both at once.
    always @(current, conductance, capacitor) begin
        charging = (current - conductance * capacitor) / (1.0 + conductance * RESISTANCE);
        z = capacitor + RESISTANCE * charging;
    end

    always @(posedge tick)
        capacitor <= capacitor + TIME_STEP * charging / CAPACITANCE;

endmodule
