// ------------------------------------------------------------------------------------------
// ovld_tb.sv  replays thermometer codes through the overload detector
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module ovld_tb;
    logic        clk = 0;
    logic        rst = 0;
    logic [14:0] therm = '0;
    logic        orst;
    `include "replay.svh"

    ovld dut (.clk(clk), .rst(rst), .therm(therm), .orst(orst));

    // each line is a decision held as pd rises; orst is read in the cycle that follows
    initial begin
        open_replay();
        #1 rst = 1;
        #2 if (orst !== 1'b1)
            $fatal(1, "orst does not follow the power-up reset");
        #3 rst = 0;
        while (!$feof(input_file)) begin
            read_code(therm);
            #10 clk = 1;
            #5;
            if ($isunknown(orst))
                $fatal(1, "unknown output after reset");
            $fdisplay(output_file, "%b", orst);
            #5 clk = 0;
        end
        $fclose(output_file);
        $finish;
    end
endmodule
