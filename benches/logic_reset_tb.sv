`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PI = 3.14159265358979;
    localparam int REPEATS = 4;

    logic        clk = 0;
    logic        rst_n = 1;
    real         vin = 0.9;
    logic [13:0] model_toggle;
    logic [13:0] toggle;
    logic [3:0]  model_count;
    logic [9:0]  model_dout;
    logic        model_dvalid;
    logic [3:0]  count;
    logic [9:0]  dout;
    logic        dvalid;

    int  seed = 1;
    int  unknowns = 0;
    int  mismatches = 0;
    int  checked = 0;
    int  resets = 0;
    int  phase_hits [8];
    bit  released = 0;
    bit  unknown_toggles = 1;

    haviq_model model (.clk, .rst_n, .vin, .toggle(model_toggle), .count(model_count), .dout(model_dout),
                       .dvalid(model_dvalid));
    haviq_dsp dut (.clk, .rst_n, .toggle, .count, .dout, .dvalid);

    // the samplers hold unknown levels until their first clocks, so the logic
    // starts from unknown toggles that only its reset can clear
    assign toggle = unknown_toggles ? 'x : model_toggle;

    always #1.25 clk = ~clk;

    always @(negedge clk)
        vin = 0.9 + 0.1 * $sin(2.0 * PI * 1.3e6 * $realtime * 1.0e-9);

    always @(negedge clk)
        if (released && rst_n) begin
            checked++;
            if ($isunknown({count, dout, dvalid})) begin
                if (unknowns < 20)
                    $display("FAIL %t: count %b dout %b dvalid %b after reset", $time, count, dout, dvalid);
                unknowns++;
            end else if (count !== model_count || dout !== model_dout || dvalid !== model_dvalid) begin
                if (mismatches < 20)
                    $display("FAIL %t: count %0d/%0d dout %0d/%0d dvalid %b/%b (dut/model) after reset",
                             $time, count, model_count, dout, model_dout, dvalid, model_dvalid);
                mismatches++;
            end
        end

    // reset asserted at a random time inside a cycle of the given phase
    // (phase 0 is the cycle after dvalid) and released a random time later
    task automatic reset_at(input int phase);
        int offset_ps;
        int width_ps;

        do begin
            @(posedge clk);
            #1ps;
        end while (dvalid !== 1'b1);
        repeat (phase) @(posedge clk);
        offset_ps = $dist_uniform(seed, 2, 2400);
        width_ps = $dist_uniform(seed, 100, 8000);
        #(offset_ps * 1ps);
        rst_n = 0;
        resets++;
        phase_hits[phase]++;
        #(width_ps * 1ps);
        rst_n = 1;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // integrators full of unknowns before the first reset
        repeat (40) @(negedge clk);
        #0.4 rst_n = 0;
        #1.0 unknown_toggles = 0;
        repeat (3) @(negedge clk);
        rst_n = 1;
        released = 1;

        for (int repeat_index = 0; repeat_index < REPEATS; repeat_index++)
            for (int phase = 0; phase < 8; phase++) begin
                repeat ($dist_uniform(seed, 20, 300)) @(negedge clk);
                reset_at(phase);
            end
        repeat (200) @(negedge clk);

        foreach (phase_hits[i])
            if (phase_hits[i] == 0) begin
                $display("FAIL no reset in phase %0d", i);
                unknowns++;
            end
        if (checked == 0) begin
            $display("FAIL no clock checked");
            unknowns++;
        end

        $display("logic_reset_tb: resets %0d clocks %0d unknowns %0d mismatches %0d", resets, checked, unknowns, mismatches);
        $finish;
    end

endmodule
