// ------------------------------------------------------------------------------------------
// ovld.sv  overload detector: resets both integrators and the stored error after a run of
//          outer decisions
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// A quantizer that overloads leaves |E| above half a step, and the stored error, fed back with
// weight -1, then integrates: with V stuck at +-0.6 V, E[n] = E[n-1] + (V - U - X1 - b2 X2) winds up
// to OTA2's rail and holds Y there (doc/failures.md, entries 17 and 30). The loop itself never
// leaves that state, so after RUN decisions in a row on an outer comparator (t15 high or t1 low)
// orst clears Ci1, Ci2 and Cc for one cycle. The loop at -5 dBFS gives at most one such decision in
// a row (two with the outer thresholds 40 mV off): RUN = 4 never fires there.
module ovld #(
    parameter int UNITS = 15,
    parameter int RUN   = 4
) (
    input  logic             clk,     // pd: rises with p1; the decision register holds the last code
    input  logic             rst,
    input  logic [UNITS-1:0] therm,   // comparator k on bit k-1
    output logic             orst     // resets the integrators and Cc: rst, or one cycle after RUN outer codes
);

    logic [2:0] count;                // outer decisions in a row
    logic       pulse;                // the reset cycle

    // the outer comparators themselves, so a bubble inside the code does not hide an overload
    logic outer;
    assign outer = therm[UNITS-1] | ~therm[0];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            count <= '0;
            pulse <= 1'b0;
        end else if (pulse) begin
            // the decision held through the reset cycle was made before it: count afresh
            count <= '0;
            pulse <= 1'b0;
        end else if (outer) begin
            if (count == 3'(RUN - 1)) begin
                count <= '0;
                pulse <= 1'b1;
            end else
                count <= count + 3'd1;
        end else
            count <= '0;
    end

    assign orst = rst | pulse;

endmodule
