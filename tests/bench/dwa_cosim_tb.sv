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
    integer      input_file, output_file, status;
    string       path_in, path_out;

    dwa_cosim dut (.din({therm, rst, pq, pd}), .dout(dout));

    // each line is a decision: pq takes it, then the latches move to its complement, as a
    // comparator that resolves late would; sel is read in phase 2, then pd moves the pointer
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
