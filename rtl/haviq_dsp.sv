`timescale 1ns / 1ps

module haviq_dsp (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] toggle,
    output logic [3:0]  count,
    output logic [9:0]  dout,
    output logic        dvalid
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] even_sum;
    logic [2:0] odd_sum;
    logic [9:0] integrator1;
    logic [9:0] integrator2;
    logic [2:0] phase;
    logic [9:0] comb1_delay;
    logic [9:0] comb2_delay;
    logic [9:0] comb1;
    logic [9:0] comb2;

    function automatic logic [2:0] popcount7(input logic [6:0] bits);
        logic [2:0] sum;
        sum = '0;
        for (int i = 0; i < 7; i++)
            sum = sum + {2'b00, bits[i]};
        return sum;
    endfunction

    // reset asserts at once and releases on the second clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // master phases on even bits, slave phases on odd bits
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            even_sum <= '0;
            odd_sum  <= '0;
            count    <= '0;
        end else begin
            even_sum <= popcount7({toggle[12], toggle[10], toggle[8], toggle[6], toggle[4], toggle[2], toggle[0]});
            odd_sum  <= popcount7({toggle[13], toggle[11], toggle[9], toggle[7], toggle[5], toggle[3], toggle[1]});
            count    <= {1'b0, even_sum} + {1'b0, odd_sum};
        end

    // integrators wrap; the combs recover the exact sum since it never exceeds 896
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            phase       <= '0;
        end else begin
            integrator1 <= integrator1 + {6'b0, count};
            integrator2 <= integrator2 + integrator1;
            phase       <= phase + 3'd1;
        end

    // combs at the eighth clock
    assign comb1 = integrator2 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            dout        <= '0;
            dvalid      <= 1'b0;
        end else begin
            dvalid <= (phase == 3'd7);
            if (phase == 3'd7) begin
                comb1_delay <= integrator2;
                comb2_delay <= comb1;
                dout        <= comb2;
            end
        end

endmodule
