`timescale 1ns / 1ps

module haviq_dsp (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] toggle,
    output logic [3:0]  count,
    output logic [9:0]  dout,
    output logic        dvalid
);

    // the filter runs in 2-bit chunks, chunk k one clock behind chunk k - 1
    localparam int CHUNKS = 5;
    localparam int WIDTH = 2;

    // count is two clocks later than a two-stage popcount would give, and the skew of the
    // chunks plus the comb register add six more, so the words come exactly one decimated
    // period late and keep the phase of the counter
    localparam logic [2:0] COMB1_PHASE = 3'd1;
    localparam logic [2:0] WORD_PHASE = 3'd7;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [13:0] toggle_reg;
    logic [2:0]  even_upper;
    logic [1:0]  even_lower;
    logic [2:0]  odd_upper;
    logic [1:0]  odd_lower;
    logic [2:0]  even_sum;
    logic [2:0]  odd_sum;
    logic [1:0]  count_upper;
    logic [2:0]  phase;

    logic [CHUNKS-1:0][WIDTH-1:0] increment;
    logic [CHUNKS-1:0][WIDTH-1:0] integrator1;
    logic [CHUNKS-1:0][WIDTH-1:0] integrator2;
    logic [CHUNKS-1:0][WIDTH-1:0] integrator1_next;
    logic [CHUNKS-1:0][WIDTH-1:0] integrator2_next;
    logic [CHUNKS-1:0]            carry1_out;
    logic [CHUNKS-1:0]            carry2_out;
    logic [CHUNKS-1:1]            carry1;
    logic [CHUNKS-1:1]            carry2;

    logic [CHUNKS-1:0][WIDTH-1:0] comb1;
    logic [CHUNKS-1:0][WIDTH-1:0] comb2;
    logic [CHUNKS-1:0][WIDTH-1:0] comb1_delay;
    logic [CHUNKS-1:0][WIDTH-1:0] comb2_delay;
    logic [CHUNKS-1:0][WIDTH-1:0] comb1_next;
    logic [CHUNKS-1:0][WIDTH-1:0] comb2_next;
    logic [CHUNKS-1:0]            borrow1_out;
    logic [CHUNKS-1:0]            borrow2_out;
    logic [CHUNKS-1:1]            borrow1;
    logic [CHUNKS-1:1]            borrow2;

    // reset asserts at once and releases on the second clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // popcount: master phases on even bits, slave phases on odd bits
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            toggle_reg <= '0;
            even_upper <= '0;
            even_lower <= '0;
            odd_upper  <= '0;
            odd_lower  <= '0;
            even_sum   <= '0;
            odd_sum    <= '0;
            count      <= '0;
        end else begin
            toggle_reg <= toggle;
            even_upper <= 3'(toggle_reg[12]) + 3'(toggle_reg[10]) + 3'(toggle_reg[8]) + 3'(toggle_reg[6]);
            even_lower <= 2'(toggle_reg[4]) + 2'(toggle_reg[2]) + 2'(toggle_reg[0]);
            odd_upper  <= 3'(toggle_reg[13]) + 3'(toggle_reg[11]) + 3'(toggle_reg[9]) + 3'(toggle_reg[7]);
            odd_lower  <= 2'(toggle_reg[5]) + 2'(toggle_reg[3]) + 2'(toggle_reg[1]);
            even_sum   <= even_upper + 3'(even_lower);
            odd_sum    <= odd_upper + 3'(odd_lower);
            count      <= 4'(even_sum) + 4'(odd_sum);
        end

    // integrators, wrapping at 10 bits with a registered carry between chunks
    assign increment = {{(CHUNKS - 2) * WIDTH{1'b0}}, count_upper, count[1:0]};

    always_comb
        for (int k = 0; k < CHUNKS; k++) begin
            {carry1_out[k], integrator1_next[k]} =
                integrator1[k] + increment[k] + (WIDTH + 1)'(k == 0 ? 1'b0 : carry1[k]);
            {carry2_out[k], integrator2_next[k]} =
                integrator2[k] + integrator1[k] + (WIDTH + 1)'(k == 0 ? 1'b0 : carry2[k]);
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count_upper <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            carry1      <= '0;
            carry2      <= '0;
            phase       <= '0;
        end else begin
            count_upper <= count[3:2];
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            carry1      <= carry1_out[CHUNKS-2:0];
            carry2      <= carry2_out[CHUNKS-2:0];
            phase       <= phase + 3'd1;
        end

    // combs at the eighth clock, chunk by chunk, with a registered borrow
    always_comb
        for (int k = 0; k < CHUNKS; k++) begin
            {borrow1_out[k], comb1_next[k]} = {1'b0, integrator2[k]} - {1'b0, comb1_delay[k]}
                - (WIDTH + 1)'(k == 0 ? 1'b0 : borrow1[k]);
            {borrow2_out[k], comb2_next[k]} = {1'b0, comb1[k]} - {1'b0, comb2_delay[k]}
                - (WIDTH + 1)'(k == 0 ? 1'b0 : borrow2[k]);
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            comb1       <= '0;
            comb2       <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            borrow1     <= '0;
            borrow2     <= '0;
            dout        <= '0;
            dvalid      <= 1'b0;
        end else begin
            for (int k = 0; k < CHUNKS; k++) begin
                if (phase == COMB1_PHASE + 3'(k)) begin
                    comb1[k]       <= comb1_next[k];
                    comb1_delay[k] <= integrator2[k];
                end
                if (phase == COMB1_PHASE + 3'(k + 1)) begin
                    comb2[k]       <= comb2_next[k];
                    comb2_delay[k] <= comb1[k];
                end
            end
            borrow1 <= borrow1_out[CHUNKS-2:0];
            borrow2 <= borrow2_out[CHUNKS-2:0];
            dvalid  <= (phase == WORD_PHASE);
            if (phase == WORD_PHASE)
                dout <= comb2;
        end

endmodule
