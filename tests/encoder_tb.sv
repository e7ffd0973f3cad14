// Self-checking testbench for the ones-counting encoder.

`timescale 1ns / 1ps

module encoder_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [62:0] therm = '0;
    logic [5:0]  code;
    int          failures = 0;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #6.25 clk = ~clk;

    // Apply a word after a falling edge and check its code at the falling edge two conversions later
    task automatic convert(input logic [62:0] word, input int expected);
        @(negedge clk);
        #0.5 therm = word;
        @(negedge clk);
        #0.5 therm = '0;
        @(negedge clk);
        if (code !== 6'(expected)) begin
            $display("FAIL code %0d for %b, expected %0d", code, word, expected);
            failures++;
        end
    endtask

    initial begin
        @(posedge clk);
        #1;
        if (code !== 6'd0) begin
            $display("FAIL code %b while reset is asserted", code);
            failures++;
        end

        #7 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        convert('0, 0);
        convert({63{1'b1}}, 63);
        convert(63'b0010111, 4);
        convert(63'b0001111, 4);
        convert({{31{1'b0}}, {32{1'b1}}}, 32);
        convert({1'b1, {62{1'b0}}}, 1);

        // Reset asserts without a clock edge
        therm = {63{1'b1}};
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b0;
        #0.1;
        if (code !== 6'd0) begin
            $display("FAIL code %0d after asynchronous reset", code);
            failures++;
        end

        if (failures == 0) $display("PASS");
        $finish;
    end

endmodule
