`timescale 1ns / 1ps

module dsp_popcount_tb;

    logic        clk = 0;
    logic        rst_n;
    logic [13:0] toggle = '0;
    logic [3:0]  count;
    logic [9:0]  dout;
    logic        dvalid;
    int          words;
    int          word_sum;
    int          gap;
    logic [13:0] history [0:3];
    int          failures = 0;
    int          checked = 0;
    int          seed = 7;

    haviq_dsp dut (.clk, .rst_n, .toggle, .count, .dout, .dvalid);

    always #1.25 clk = ~clk;

    function automatic int ones(input logic [13:0] bits);
        int sum = 0;
        for (int i = 0; i < 14; i++)
            sum += bits[i];
        return sum;
    endfunction

    initial begin
        // reset must give a known count at once, before any clock edge
        #0.05 rst_n = 0;
        #0.05;
        if ($isunknown(count) || count !== 4'd0) begin
            $display("FAIL count is %b during reset", count);
            failures++;
        end

        repeat (3) @(negedge clk);
        rst_n = 1;
        repeat (3) @(negedge clk);

        for (int cycle = 0; cycle < 2000; cycle++) begin
            // edge cases first, then random words
            case (cycle)
                0: toggle = '0;
                1: toggle = '1;
                2: toggle = 14'b10101010101010;
                3: toggle = 14'b01010101010101;
                default: toggle = $random(seed);
            endcase
            for (int i = 3; i > 0; i--)
                history[i] = history[i - 1];
            history[0] = toggle;
            @(negedge clk);
            if (cycle >= 3) begin
                checked++;
                if ($isunknown(count) || count !== ones(history[3])) begin
                    $display("FAIL cycle %0d: count %0d for toggles %b", cycle, count, history[3]);
                    failures++;
                end
            end
        end

        // constant input: one word in eight clocks, 64 times the count
        toggle = 14'b00111011100001;
        gap = 0;
        words = 0;
        for (int cycle = 0; cycle < 80; cycle++) begin
            @(negedge clk);
            gap++;
            if (dvalid) begin
                if (words > 0 && gap != 8) begin
                    $display("FAIL dvalid after %0d clocks", gap);
                    failures++;
                end
                gap = 0;
                words++;
            end
        end
        checked++;
        if (words != 10 || dout !== 10'd448) begin
            $display("FAIL constant 7: %0d words, last word %0d", words, dout);
            failures++;
        end

        // a single toggle: the words take one phase of the 64 gain, so they sum to 8
        toggle = '0;
        repeat (60) @(negedge clk);
        toggle = 14'b00000000000001;
        @(negedge clk);
        toggle = '0;
        word_sum = 0;
        repeat (60) begin
            @(negedge clk);
            if (dvalid)
                word_sum += dout;
        end
        checked++;
        if (word_sum != 8) begin
            $display("FAIL impulse words sum to %0d", word_sum);
            failures++;
        end

        // full count
        toggle = '1;
        repeat (60) @(negedge clk);
        checked++;
        if (count !== 4'd14 || dout !== 10'd896) begin
            $display("FAIL full count: count %0d dout %0d", count, dout);
            failures++;
        end

        // reset in the middle of a run clears the count without waiting for a clock
        #0.3 rst_n = 0;
        #0.2;
        if (count !== 4'd0 || dout !== 10'd0 || dvalid !== 1'b0) begin
            $display("FAIL count %b, dout %b, dvalid %b after an asynchronous reset", count, dout, dvalid);
            failures++;
        end

        $display("dsp popcount: %0d checked, %0d failures", checked, failures);
        if (failures != 0 || checked == 0)
            $fatal(1, "dsp popcount failed");
        $finish;
    end

endmodule
