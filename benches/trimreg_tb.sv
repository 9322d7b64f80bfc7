// Self-checking testbench of sevmir_trimreg, run by the logic bench. It prints checks and
// failures as figures for signoff.
`timescale 1ns / 1ps

module trimreg_tb;

    localparam int WIDTH = 6;
    localparam logic [WIDTH-1:0] MID_CODE = 6'd32;
    localparam realtime SCK_PERIOD = 100ns;

    logic rstn = 1'b1;
    logic sck = 1'b0;
    logic sdi = 1'b0;
    logic load = 1'b0;
    logic [WIDTH-1:0] trim;

    int checks = 0;
    int failures = 0;

    sevmir_trimreg dut (.rstn(rstn), .sck(sck), .sdi(sdi), .load(load), .trim(trim));

    task automatic check(input logic [WIDTH-1:0] expected, input string what);
        checks++;
        if ($isunknown(trim) || trim !== expected) begin
            failures++;
            $display("FAIL %s: trim = %b, expected %b", what, trim, expected);
        end
    endtask

    // SDI changes half a period before each rising edge of SCK
    task automatic shift_bits(input logic [WIDTH-1:0] code, input int count);
        for (int bit_index = WIDTH - 1; bit_index >= WIDTH - count; bit_index--) begin
            sdi = code[bit_index];
            #(SCK_PERIOD / 2) sck = 1'b1;
            #(SCK_PERIOD / 2) sck = 1'b0;
        end
    endtask

    // LOAD rises one SCK period after the last SCK edge, as the register requires
    task automatic pulse_load();
        #(SCK_PERIOD) load = 1'b1;
    endtask

    task automatic end_load();
        #(SCK_PERIOD) load = 1'b0;
        #(SCK_PERIOD);
    endtask

    task automatic load_code(input logic [WIDTH-1:0] code, input string what);
        shift_bits(code, WIDTH);
        pulse_load();
        #1ns check(code, what);
        end_load();
        check(code, {what, ", LOAD low again"});
    endtask

    initial begin
        // reset, and every output known and at the mid code
        // RSTN falls after time 0, so that the registers see its edge.
        #10ns rstn = 1'b0;
        #(3 * SCK_PERIOD) check(MID_CODE, "reset held");
        rstn = 1'b1;
        #(SCK_PERIOD) check(MID_CODE, "reset released");

        // full codes and a walking one
        load_code(6'd0, "code 0");
        load_code(MID_CODE, "mid code");
        load_code(6'd63, "code 63");
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            load_code(WIDTH'(1) << bit_index, $sformatf("walking one, bit %0d", bit_index));

        // a shift with no LOAD leaves the latch alone, with checks at every edge of SCK
        load_code(6'b101010, "before a shift without LOAD");
        for (int bit_index = WIDTH - 1; bit_index >= 0; bit_index--) begin
            sdi = bit_index % 2;
            #(SCK_PERIOD / 2) sck = 1'b1;
            #1ns check(6'b101010, "shifting without LOAD, SCK high");
            #(SCK_PERIOD / 2 - 1ns) sck = 1'b0;
            check(6'b101010, "shifting without LOAD, SCK low");
        end
        #(3 * SCK_PERIOD) check(6'b101010, "after a shift without LOAD");

        // LOAD after three bits of a new code takes the old register's low bits above them
        load_code(6'b110011, "before a LOAD in mid-shift");
        shift_bits(6'b000111, 3);
        pulse_load();
        #1ns check({3'b011, 3'b000}, "LOAD after three of six bits");
        end_load();

        // reset while running clears the latch at once
        load_code(6'd5, "before a reset while running");
        rstn = 1'b0;
        #1ns check(MID_CODE, "reset while running");
        #(SCK_PERIOD) rstn = 1'b1;
        #(SCK_PERIOD) check(MID_CODE, "after reset while running");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
