// ------------------------------------------------------------------------------------------
// dwa_tb.sv  replays thermometer codes through the DWA
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dwa_tb;
    logic        clk = 0;
    logic        rst = 0;
    logic [14:0] therm = '0;
    logic [14:0] sel;
    logic [3:0]  code;
    `include "replay.svh"

    dwa dut (.clk(clk), .rst(rst), .therm(therm), .sel(sel), .code(code));

    // each line is a decision: sel is read while it is held, then pd takes it
    initial begin
        open_replay();
        #1 rst = 1;
        #5 rst = 0;
        while (!$feof(input_file)) begin
            read_code(therm);
            #10;
            if ($isunknown({sel, code}))
                $fatal(1, "unknown output after reset");
            $fdisplay(output_file, "%b %0d", sel, code);
            clk = 1;
            #10 clk = 0;
        end
        $fclose(output_file);
        $finish;
    end
endmodule
