// ------------------------------------------------------------------------------------------
// dwa_logic.sv  decision register, DWA and overload detector together
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dwa_logic #(
    parameter int UNITS = 15
) (
    input  logic             pd,      // rises with p1
    input  logic             pq,      // rises after the last decision
    input  logic             rst,
    input  logic [UNITS-1:0] therm,   // comparator k on bit k-1, from the SR latches
    output logic [UNITS-1:0] sel,     // unit i on bit i-1
    output logic [3:0]       code,
    output logic             orst
);

    logic [UNITS-1:0] held;

    decision_register #(.UNITS(UNITS)) register (
        .clk  (pq),
        .rst  (rst),
        .therm(therm),
        .held (held)
    );

    dwa #(.UNITS(UNITS)) core (
        .clk  (pd),
        .rst  (rst),
        .therm(held),
        .sel  (sel),
        .code (code)
    );

    ovld #(.UNITS(UNITS)) detector (
        .clk  (pd),
        .rst  (rst),
        .therm(held),
        .orst (orst)
    );

endmodule
