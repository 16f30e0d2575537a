// ------------------------------------------------------------------------------------------
// dwa_check_tb.sv  self-checking bench of the modulator's logic
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dwa_check_tb;
    localparam real PERIOD = 195.3125;   // 5.12 MHz

    logic        pd = 0;
    logic        pq = 0;
    logic        rst = 0;
    logic [14:0] therm = '0;
    logic [19:0] dout;

    // one line a cycle: rst, the decision, then sel, code and orst expected before pq and in phase 2
    logic        line_rst;
    logic [14:0] line_therm;
    logic [14:0] sel_early, sel_late;
    logic [3:0]  code_early, code_late;
    logic        orst_early, orst_late;

    integer vector_file, cycles = 0, failures = 0, unknown_outputs = 0, reported = 0;
    string  path;

    dwa_cosim dut (.din({therm, rst, pq, pd}), .dout(dout));

    // every output against the model; an unknown bit is both unknown and a failure
    task automatic check(input string instant, input logic [14:0] sel, input logic [3:0] code, input logic orst);
        logic [19:0] expected;
        expected = {orst, code, sel};
        if ($isunknown(dout[14:0]))  unknown_outputs++;
        if ($isunknown(dout[18:15])) unknown_outputs++;
        if ($isunknown(dout[19]))    unknown_outputs++;
        if (dout[14:0] !== sel)      failures++;
        if (dout[18:15] !== code)    failures++;
        if (dout[19] !== orst)       failures++;
        if (dout !== expected && reported < 10) begin
            reported++;
            $display("dwa_check: cycle %0d %s: sel %b code %0d orst %b, model %b %0d %b", cycles, instant,
                     dout[14:0], dout[18:15], dout[19], sel, code, orst);
        end
    endtask

    // Each cycle as clkgen gives it: pd with p1, the decision before pq, the latches moving to the
    // complement after pq (the register must hold), a reset inside the cycle when the line asks.
    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "give +vectors=FILE");
        vector_file = $fopen(path, "r");
        if (vector_file == 0)
            $fatal(1, "cannot open %s", path);

        while (!$feof(vector_file)) begin
            if ($fscanf(vector_file, "%b %b %b %b %b %b %b %b\n", line_rst, line_therm, sel_early, code_early,
                        orst_early, sel_late, code_late, orst_late) != 8)
                $fatal(1, "unreadable line %0d in %s", cycles + 1, path);

            pd = 1;
            #5 rst = line_rst;
            #25 therm = line_therm;
            #10 check("before pq", sel_early, code_early, orst_early);
            #10 pq = 1;
            #3 therm = ~line_therm;
            #40 pd = 0;
            pq = 0;
            #27 rst = 0;
            #30 check("in phase 2", sel_late, code_late, orst_late);
            #(PERIOD - 150);
            cycles++;
        end
        $fclose(vector_file);
        if (cycles == 0)
            $fatal(1, "no vectors in %s", path);
        $display("dwa_check: cycles %0d failures %0d unknown_outputs %0d", cycles, failures, unknown_outputs);
        $finish;
    end
endmodule
