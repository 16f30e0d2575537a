// ------------------------------------------------------------------------------------------
// dwa.sv  data-weighted averaging of the fifteen DAC units
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dwa #(
    parameter int UNITS = 15
) (
    input  logic             clk,     // pd: rises with p1; the decision register holds the last code
    input  logic             rst,
    input  logic [UNITS-1:0] therm,   // comparator k on bit k-1
    output logic [UNITS-1:0] sel,     // unit i on bit i-1: 1 takes vrefp on the p side
    output logic [3:0]       code
);

    logic [3:0] pointer;
    logic [3:0] count;
    logic [4:0] advanced;

    // ones of the held code: a bubble moves no unit
    always_comb begin
        count = '0;
        for (int k = 0; k < UNITS; k++)
            count = count + 4'(therm[k]);
    end

    // pointer and code register
    assign advanced = 5'(pointer) + 5'(count);
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            pointer <= '0;
            code    <= '0;
        end else begin
            pointer <= advanced >= 5'(UNITS) ? 4'(advanced - 5'(UNITS)) : advanced[3:0];
            code    <= count;
        end
    end

    // count units from the pointer on, wrapping
    function automatic logic selected(input logic [4:0] unit, input logic [3:0] start, input logic [3:0] ones);
        logic [4:0] offset;
        offset = unit >= 5'(start) ? unit - 5'(start) : unit + 5'(UNITS) - 5'(start);
        return offset < 5'(ones);
    endfunction

    always_comb
        for (int i = 0; i < UNITS; i++)
            sel[i] = selected(5'(i), pointer, count);

endmodule
