// sevmir_trimreg for ngspice's d_cosim, with one input and one output vector
`timescale 1ns / 1ps

// d_cosim gives the first node of a vector to its most significant bit, so the deck lists
// RSTN, SCK, SDI and LOAD in that order, and TRIM5 first.
module trimreg_cosim (
    input  logic [3:0] pins,
    output logic [5:0] trim
);

    sevmir_trimreg register (
        .rstn(pins[3]),
        .sck(pins[2]),
        .sdi(pins[1]),
        .load(pins[0]),
        .trim(trim)
    );

endmodule
