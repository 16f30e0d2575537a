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
    integer      input_file, output_file, status;
    string       path_in, path_out;

    dwa dut (.clk(clk), .rst(rst), .therm(therm), .sel(sel), .code(code));

    // each line is a decision: sel is read while it is held, then pd takes it
    initial begin
        if (!$value$plusargs("codes=%s", path_in) || !$value$plusargs("out=%s", path_out))
            $fatal(1, "give +codes=FILE +out=FILE");
        input_file = $fopen(path_in, "r");
        output_file = $fopen(path_out, "w");
        if (input_file == 0 || output_file == 0)
            $fatal(1, "cannot open %s or %s", path_in, path_out);
        #1 rst = 1;
        #5 rst = 0;
        while (!$feof(input_file)) begin
            status = $fscanf(input_file, "%b\n", therm);
            if (status != 1)
                $fatal(1, "unreadable line in %s", path_in);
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
