// ------------------------------------------------------------------------------------------
// dwa_cosim.sv  the modulator's logic with one input and one output vector
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's d_cosim maps one input vector and one output vector reliably, so the ports are packed here.
module dwa_cosim (
    input  logic [17:0] din,    // {therm[14:0], rst, pq, pd}
    output logic [19:0] dout    // {orst, code[3:0], sel[14:0]}
);

    dwa_logic logic_block (
        .pd   (din[0]),
        .pq   (din[1]),
        .rst  (din[2]),
        .therm(din[17:3]),
        .sel  (dout[14:0]),
        .code (dout[18:15]),
        .orst (dout[19])
    );

endmodule
