`timescale 1ns / 1ps

module dsp_popcount_tb;

    logic        clk = 0;
    logic        rst_n;
    logic [13:0] toggle = '0;
    logic [3:0]  count;
    logic [13:0] history [0:1];
    int          failures = 0;
    int          checked = 0;
    int          seed = 7;

    haviq_dsp dut (.clk, .rst_n, .toggle, .count);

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
            history[1] = history[0];
            history[0] = toggle;
            @(negedge clk);
            if (cycle >= 1) begin
                checked++;
                if ($isunknown(count) || count !== ones(history[1])) begin
                    $display("FAIL cycle %0d: count %0d for toggles %b", cycle, count, history[1]);
                    failures++;
                end
            end
        end

        // reset in the middle of a run clears the count without waiting for a clock
        #0.3 rst_n = 0;
        #0.2;
        if (count !== 4'd0) begin
            $display("FAIL count is %b after an asynchronous reset", count);
            failures++;
        end

        $display("dsp popcount: %0d checked, %0d failures", checked, failures);
        if (failures != 0 || checked == 0)
            $fatal(1, "dsp popcount failed");
        $finish;
    end

endmodule
