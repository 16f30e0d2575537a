// ------------------------------------------------------------------------------------------
// dwa_cosim.sv  the DWA with one input and one output vector
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's d_cosim maps one input vector and one output vector reliably, so the ports are packed here.
// The overload detector runs beside the DWA on the same clock and code.
module dwa_cosim (
    input  logic [16:0] din,    // {therm[14:0], rst, clk}
    output logic [19:0] dout    // {orst, code[3:0], sel[14:0]}
);

    dwa core (
        .clk  (din[0]),
        .rst  (din[1]),
        .therm(din[16:2]),
        .sel  (dout[14:0]),
        .code (dout[18:15])
    );

    ovld detector (
        .clk  (din[0]),
        .rst  (din[1]),
        .therm(din[16:2]),
        .orst (dout[19])
    );

endmodule
