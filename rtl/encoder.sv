// Thermometer-to-binary encoder that counts ones to remove comparator bubbles.

`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [62:0] therm,
    output logic [5:0]  code
);

    logic [1:0]  reset_sync;
    logic        reset_n_local;
    logic [62:0] therm_q;
    logic [5:0]  ones;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n_local = reset_sync[1];

    // ONES COUNT
    always_comb begin
        ones = '0;
        for (int i = 0; i < 63; i++) ones = ones + 6'(therm_q[i]);
    end

    // PIPELINE
    always_ff @(posedge clk or negedge reset_n_local) begin
        if (!reset_n_local) begin
            therm_q <= '0;
            code    <= '0;
        end else begin
            therm_q <= therm;
            code    <= ones;
        end
    end

endmodule
