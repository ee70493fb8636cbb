// Self-checking bench of trim_logic: reset holds code 8, loads follow trim_load, decode is one-hot.
`timescale 1ns / 1ps
module trim_logic_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        trim_load = 1'b0;
    logic [3:0]  trim = 4'd3;
    logic [15:0] sel;
    integer      failures = 0;
    integer      unknown = 0;

    trim_logic dut (.clk(clk), .rst_n(rst_n), .trim_load(trim_load), .trim(trim), .sel(sel));

    always #50 clk = ~clk;

    task automatic expect_code(input integer code, input string what);
        if (sel !== (16'd1 << code)) begin
            failures = failures + 1;
            $display("FAIL %s: sel = %b, expected code %0d", what, sel, code);
        end
    endtask

    initial begin
        // reset, before any clock edge; the register powers up unknown
        #5 rst_n = 1'b0;
        #1;
        for (integer bit_index = 0; bit_index < 16; bit_index++)
            if ($isunknown(sel[bit_index]))
                unknown = unknown + 1;
        if ($isunknown(dut.code))
            unknown = unknown + 1;
        expect_code(8, "asynchronous reset");

        // released, load low: code 8 stays
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 expect_code(8, "load low after reset");

        // every code through a load
        for (integer code = 0; code < 16; code++) begin
            @(negedge clk);
            trim = code[3:0];
            trim_load = 1'b1;
            @(posedge clk);
            #1 expect_code(code, "load");
        end

        // load low holds the last code while the pins move
        @(negedge clk);
        trim_load = 1'b0;
        trim = 4'd2;
        repeat (2) @(posedge clk);
        #1 expect_code(15, "hold with load low");

        // reset in mid-run returns to code 8 without a clock edge
        #7 rst_n = 1'b0;
        #1 expect_code(8, "reset in mid-run");
        rst_n = 1'b1;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
