// ------------------------------------------------------------------------------------------
// decision_register.sv  holds the quantizer's decision for the DWA
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// pq rises after the last comparator has decided (phase1_decision_margin) and 45 ns or more
// before phase 2, where integ1 first uses sel. Taking the code on that one edge gives the DWA
// and the overload detector one change a cycle instead of fifteen as the latches resolve.
module decision_register #(
    parameter int UNITS = 15
) (
    input  logic             clk,     // pq
    input  logic             rst,
    input  logic [UNITS-1:0] therm,   // comparator k on bit k-1, from the SR latches
    output logic [UNITS-1:0] held
);

    always_ff @(posedge clk or posedge rst)
        if (rst)
            held <= '0;
        else
            held <= therm;

endmodule
