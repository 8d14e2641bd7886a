`timescale 1ns / 1ps

// +mode=tone writes one count a line to +record=FILE (tone at bin 41, or at +bin=N);
// +mode=levels prints the mean count of 100 clocks at each of the converter bench's
// three DC levels
module model_tb;
    localparam real PERIOD = 2.5;
    localparam real FIRST_EDGE = 0.65;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.7;
    logic [13:0] toggle;
    logic [3:0] count;
    logic [9:0] dout;
    logic dvalid;

    haviq_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .toggle(toggle), .count(count),
                     .dout(dout), .dvalid(dvalid));

    string mode;
    string record_path;
    int lead = 1024;
    int samples = 16384;
    int bin = 41;
    real amplitude = 0.1;
    real middle = 0.9;
    real frequency;

    // rising edges as in the converter bench's clock source
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // vin for the coming rising edge, set half a period ahead
    function automatic real level_at(real time_ns);
        if (time_ns < 401.5)
            return 0.7;
        if (time_ns < 687.5)
            return 0.9;
        return 1.1;
    endfunction

    always @(negedge clk) begin
        if (mode == "tone")
            vin = middle + amplitude * $sin(2.0 * PI * frequency * ($realtime + PERIOD / 2.0) * 1e-9);
        else
            vin = level_at($realtime + PERIOD / 2.0);
    end

    task automatic mean_count(input real from, output real mean);
        real sum;
        sum = 0.0;
        #(from + PERIOD / 2.0 - $realtime);
        for (int k = 0; k < 100; k++) begin
            sum += count;
            #(PERIOD);
        end
        mean = sum / 100.0;
    endtask

    initial begin
        int file;
        real mean;
        if (!$value$plusargs("mode=%s", mode) || (mode != "tone" && mode != "levels"))
            $fatal(1, "model_tb: +mode=tone or +mode=levels is required");
        // +bin=N moves the tone to bin N of the record, odd so that the tone is coherent
        if ($value$plusargs("bin=%d", bin) && (bin < 1 || bin >= samples / 2 || bin % 2 == 0))
            $fatal(1, "model_tb: +bin=%0d is not an odd bin below %0d", bin, samples / 2);
        frequency = bin * 400e6 / samples;

        if (mode == "tone") begin
            if (!$value$plusargs("record=%s", record_path))
                $fatal(1, "model_tb: +record=FILE is required for a tone");
            vin = middle;
            #(FIRST_EDGE + 4 * PERIOD);
            rst_n = 1'b1;
            repeat (lead) @(posedge clk);
            file = $fopen(record_path, "w");
            if (file == 0)
                $fatal(1, "model_tb: cannot write %s", record_path);
            repeat (samples) begin
                @(negedge clk);
                $fdisplay(file, "%0d", count);
            end
            $fclose(file);
        end else begin
            // reset released at 40 ns and the windows of the converter bench
            #(40.0);
            rst_n = 1'b1;
            mean_count(150.0, mean);
            $display("count_0v70 = %.6f", mean);
            mean_count(437.0, mean);
            $display("count_0v90 = %.6f", mean);
            mean_count(723.0, mean);
            $display("count_1v10 = %.6f", mean);
        end
        $finish;
    end
endmodule
