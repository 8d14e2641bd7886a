`timescale 1ns / 1ps

module model_dc_tb;

    logic        clk = 0;
    logic        rst_n = 0;
    real         vin = 0.9;
    logic [13:0] toggle;
    logic [3:0]  count;
    logic [9:0]  dout;
    logic        dvalid;
    int          clocks = 8000;
    real         count_sum = 0.0;
    real         dout_sum = 0.0;
    int          words = 0;

    haviq_model model (.clk, .rst_n, .vin, .toggle, .count, .dout, .dvalid);

    always #1.25 clk = ~clk;

    initial begin
        void'($value$plusargs("vin=%f", vin));
        void'($value$plusargs("clocks=%d", clocks));
        repeat (4) @(negedge clk);
        rst_n = 1;

        // settle the pipeline and both combs
        repeat (40) @(negedge clk);
        repeat (clocks) begin
            @(negedge clk);
            count_sum += count;
            if (dvalid) begin
                dout_sum += dout;
                words++;
            end
        end
        $display("model_dc_tb: mean_count %.6f mean_dout %.4f words %0d", count_sum / clocks, dout_sum / words, words);
        $finish;
    end

endmodule
