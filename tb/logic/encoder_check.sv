// Self-checking bench that compares the encoder with a cycle model on every clock.

`timescale 1ns / 1ps

module encoder_check;

    localparam int POINTS = 63;
    localparam int SEED = 1723;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic [POINTS-1:0] therm = '0;
    logic [5:0]        code;

    int checks = 0;
    int failures = 0;
    int bubble_errors = 0;

    encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #5 clk = ~clk;

    // REFERENCE MODEL
    // Bubble correction moves every one to the bottom of the word, so 0010111
    // becomes 0001111, and the code is the top of the corrected thermometer.
    function automatic int corrected_code(input logic [POINTS-1:0] word);
        logic [POINTS-1:0] corrected = '0;
        int top = 0;

        for (int i = 0; i < POINTS; i++)
            if (word[i] === 1'b1) corrected = {corrected[POINTS-2:0], 1'b1};

        for (int i = 0; i < POINTS; i++)
            if (corrected[i]) top = i + 1;

        return top;
    endfunction

    function automatic logic [POINTS-1:0] thermometer(input int count);
        return (count >= POINTS) ? {POINTS{1'b1}} : ({{POINTS{1'b0}}, 1'b1} << count) - 1'b1;
    endfunction

    // CYCLE MODEL
    // The reset synchroniser holds both registers clear until the second rising
    // edge after rst_n rises, and a code leaves two rising edges after its word.
    int  released_edges = 0;
    int  model_word_count = 0;
    int  model_code = 0;
    bit  model_word_valid = 0;
    logic [POINTS-1:0] model_word = '0;  // word behind model_word_count
    logic [POINTS-1:0] model_code_word = '0;  // word behind model_code

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released_edges   <= 0;
            model_word_count <= 0;
            model_code       <= 0;
            model_word       <= '0;
            model_code_word  <= '0;
        end else begin
            if (released_edges < 2) begin
                released_edges   <= released_edges + 1;
                model_word_count <= 0;
                model_code       <= 0;
                model_word       <= '0;
                model_code_word  <= '0;
            end else begin
                model_word_count <= corrected_code(therm);
                model_code       <= model_word_count;
                model_word       <= therm;
                model_code_word  <= model_word;
            end
        end
    end

    // SCOREBOARD
    // The code is compared at each falling edge, half a period clear of the register edge.
    always @(negedge clk) begin
        checks++;
        if (code !== 6'(model_code)) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0.1f ns: code %b, model %0d, from therm %b", $realtime, code, model_code,
                         model_code_word);
        end
    end

    // STIMULUS
    task automatic apply(input logic [POINTS-1:0] word);
        @(negedge clk);
        #1 therm = word;
    endtask

    // A word with bubbles may miss its ideal thermometer count by one LSB for each bubble.
    task automatic apply_bubbled(input int count, input logic [POINTS-1:0] word, input int bubbles);
        int error = corrected_code(word) - count;

        if (error > bubbles || error < -bubbles) begin
            bubble_errors++;
            $display("FAIL %0d bubbles in the %0d code move it by %0d", bubbles, count, error);
        end
        apply(word);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #2 rst_n = 1'b1;
    endtask

    logic [POINTS-1:0] word;
    int seed = SEED;

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        release_reset();

        // Every thermometer code, rising and falling
        for (int count = 0; count <= POINTS; count++) apply(thermometer(count));
        for (int count = POINTS; count >= 0; count--) apply(thermometer(count));

        // Every single bubble
        for (int count = 0; count <= POINTS; count++)
            for (int i = 0; i < POINTS; i++) begin
                word = thermometer(count);
                word[i] = ~word[i];
                apply_bubbled(count, word, 1);
            end

        // Every double bubble
        for (int count = 0; count <= POINTS; count++)
            for (int i = 0; i < POINTS; i++)
                for (int j = i + 1; j < POINTS; j++) begin
                    word = thermometer(count);
                    word[i] = ~word[i];
                    word[j] = ~word[j];
                    apply_bubbled(count, word, 2);
                end

        // Reset in the middle of a run, between edges and just after an edge
        for (int count = 5; count <= POINTS; count += 29) begin
            apply(thermometer(count));
            apply(thermometer(POINTS - count));
            #1.5 rst_n = 1'b0;
            apply(thermometer(count));
            apply({POINTS{1'b1}});
            release_reset();
            repeat (4) apply(thermometer(count));
        end

        @(posedge clk);
        #0.2 rst_n = 1'b0;
        apply({POINTS{1'b1}});
        release_reset();
        for (int count = 0; count <= POINTS; count += 9) apply(thermometer(count));

        // Random words with a fixed seed
        repeat (2000) begin
            word = {$random(seed), $random(seed)};
            apply(word[POINTS-1:0]);
        end

        repeat (3) @(negedge clk);
        failures += bubble_errors;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("encoder_check finished");
        $finish;
    end

endmodule
