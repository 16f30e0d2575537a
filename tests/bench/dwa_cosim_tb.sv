// ------------------------------------------------------------------------------------------
// dwa_cosim_tb.sv  replays codes through the decision register and the DWA
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dwa_cosim_tb;
    logic        pd = 0;
    logic        pq = 0;
    logic        rst = 0;
    logic [14:0] therm = '0;
    logic [19:0] dout;
    `include "replay.svh"

    dwa_cosim dut (.din({therm, rst, pq, pd}), .dout(dout));

    // each line is a decision: pq takes it, then the latches move to its complement, as a
    // comparator that resolves late would; sel is read in phase 2, then pd moves the pointer
    initial begin
        open_replay();
        #1 rst = 1;
        #5 rst = 0;
        while (!$feof(input_file)) begin
            read_code(therm);
            #5 pq = 1;
            #5 therm = ~therm;
            #5;
            if ($isunknown(dout))
                $fatal(1, "unknown output after reset");
            $fdisplay(output_file, "%b %0d", dout[14:0], dout[18:15]);
            pq = 0;
            pd = 1;
            #10 pd = 0;
        end
        $fclose(output_file);
        $finish;
    end
endmodule
