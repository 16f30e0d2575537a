// ------------------------------------------------------------------------------------------
// replay.svh  the code files of the logic benches: included inside each bench module
// ------------------------------------------------------------------------------------------
// The bench reads one thermometer code a line from +codes=FILE and writes one line a code to
// +out=FILE; a missing argument, a file that will not open or an unreadable line stops the run.
integer input_file, output_file;
string  path_in, path_out;

task automatic open_replay();
    if (!$value$plusargs("codes=%s", path_in) || !$value$plusargs("out=%s", path_out))
        $fatal(1, "give +codes=FILE +out=FILE");
    input_file = $fopen(path_in, "r");
    output_file = $fopen(path_out, "w");
    if (input_file == 0 || output_file == 0)
        $fatal(1, "cannot open %s or %s", path_in, path_out);
endtask

task automatic read_code(output logic [14:0] code);
    if ($fscanf(input_file, "%b\n", code) != 1)
        $fatal(1, "unreadable line in %s", path_in);
endtask
