`timescale 1ns / 1ps

module logic_tb;

    localparam real PI = 3.14159265358979;

    logic        clk = 0;
    logic        rst_n = 0;
    real         vin = 0.9;
    logic [13:0] toggle;
    logic [3:0]  model_count;
    logic [9:0]  model_dout;
    logic        model_dvalid;
    logic [3:0]  count;
    logic [9:0]  dout;
    logic        dvalid;

    string stimulus = "signals";
    int    failures = 0;
    int    checked = 0;
    int    words = 0;
    int    largest = 0;
    int    expected_count = -1;
    int    expected_dout = -1;
    bit    compare = 0;

    haviq_model model (.clk, .rst_n, .vin, .toggle, .count(model_count), .dout(model_dout), .dvalid(model_dvalid));
    haviq_dsp dut (.clk, .rst_n, .toggle, .count, .dout, .dvalid);

    always #1.25 clk = ~clk;

    // every clock against the model, and against a known value where one is set
    always @(negedge clk)
        if (compare) begin
            checked++;
            if (count !== model_count || dout !== model_dout || dvalid !== model_dvalid) begin
                if (failures < 20)
                    $display("FAIL %t %s: count %0d/%0d dout %0d/%0d dvalid %b/%b (dut/model)",
                             $time, stimulus, count, model_count, dout, model_dout, dvalid, model_dvalid);
                failures++;
            end
            if (expected_count >= 0 && (count !== expected_count || (dvalid && dout !== expected_dout))) begin
                if (failures < 20)
                    $display("FAIL %t %s: count %0d dout %0d, expected %0d and %0d",
                             $time, stimulus, count, dout, expected_count, expected_dout);
                failures++;
            end
            if (dvalid === 1'b1) begin
                words++;
                if (dout > largest)
                    largest = dout;
            end
        end

    task automatic hold(input real level, input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            vin = level;
        end
    endtask

    task automatic tone(input real center, input real amplitude, input real frequency, input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            vin = center + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
        end
    endtask

    task automatic ramp(input real start, input real stop, input int clocks);
        for (int i = 0; i < clocks; i++) begin
            @(negedge clk);
            vin = start + (stop - start) * i / (clocks - 1);
        end
    endtask

    // a known count and word once the pipeline and both combs have settled
    task automatic level_with_answer(input real level, input int answer, input int clocks);
        expected_count = -1;
        hold(level, 40);
        expected_count = answer;
        expected_dout = answer * 64;
        hold(level, clocks);
        expected_count = -1;
    endtask

    initial begin
        void'($value$plusargs("stimulus=%s", stimulus));

        repeat (4) @(negedge clk);
        rst_n = 1;
        compare = 1;

        if (stimulus == "signals") begin
            hold(0.93, 2000);
            tone(0.9, 0.1, 1.1e6, 4000);
            ramp(0.7, 1.1, 4000);
        end else if (stimulus == "extremes") begin
            level_with_answer(0.4, 0, 500);
            level_with_answer(1.4, 14, 500);
            level_with_answer(0.4, 0, 500);
        end else
            $fatal(1, "logic_tb: unknown stimulus '%s'", stimulus);

        // a bench whose model gives no words would pass on nothing
        if (checked == 0 || words == 0 || largest == 0) begin
            $display("FAIL %s: %0d clocks checked, %0d words, largest %0d", stimulus, checked, words, largest);
            failures++;
        end

        $display("logic_tb %s: clocks %0d words %0d largest %0d failures %0d", stimulus, checked, words, largest, failures);
        $finish;
    end

endmodule
