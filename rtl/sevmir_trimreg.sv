`timescale 1ns / 1ps

// Trim register of sevmir_trim. A 6-bit shift register takes SDI on each rising edge of SCK,
// most significant bit first, and a rising edge of LOAD copies it into the trim latch that
// drives TRIM[5:0]. The latch holds its code while the next one is shifted in, so the DAC
// sees one clean step per load. RSTN low sets both registers to the mid code at once.
// LOAD must rise at least one SCK period after the last SCK edge.

module sevmir_trimreg #(
    parameter int WIDTH = 6,
    parameter logic [WIDTH-1:0] MID_CODE = 6'd32
) (
    input  logic             rstn,
    input  logic             sck,
    input  logic             sdi,
    input  logic             load,
    output logic [WIDTH-1:0] trim
);

    logic [WIDTH-1:0] shift;

    // shift register
    always_ff @(posedge sck or negedge rstn) begin
        if (!rstn) shift <= MID_CODE;
        else       shift <= {shift[WIDTH-2:0], sdi};
    end

    // trim latch
    always_ff @(posedge load or negedge rstn) begin
        if (!rstn) trim <= MID_CODE;
        else       trim <= shift;
    end

endmodule
