// Reset test that counts unknown output bits of the encoder from power-up through reset release.

`timescale 1ns / 1ps

module encoder_reset;

    logic        clk = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n = 1'bx;
    logic [62:0] therm = 'x;
    logic [5:0]  code;

    int samples = 0;
    int unknowns = 0;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #5 if (clock_running) clk = ~clk;

    task automatic sample(input string where);
        int bits = 0;

        for (int i = 0; i < 6; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) bits++;

        samples++;
        unknowns += bits;
        if (bits != 0) $display("FAIL %0d unknown bits in code %b %s at %0.1f ns", bits, code, where, $realtime);
    endtask

    initial begin
        // Power-up with the clock stopped and the comparators undecided
        #3 rst_n = 1'b0;
        #1 sample("with reset asserted and no clock edge");

        // Clock running under reset, therm still unknown
        clock_running = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1 sample("after a rising edge in reset");
            @(negedge clk);
            #1 sample("after a falling edge in reset");
        end

        // Release with known words, until the first word reaches the code
        therm = {{40{1'b0}}, {23{1'b1}}};
        #1 rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1 sample("after release");
        end

        // Reset asserted again while therm goes unknown
        @(negedge clk);
        #1 therm = 'x;
        #1 rst_n = 1'b0;
        #0.1 sample("right after a second reset");
        repeat (2) begin
            @(posedge clk);
            #1 sample("in the second reset");
        end

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("encoder_reset finished");
        $finish;
    end

endmodule
