`timescale 1ns / 1ps

module haviq_dsp (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] toggle,
    output logic [3:0]  count,
    output logic [9:0]  dout,
    output logic        dvalid
);

    // phases of the one-hot counter: the combs start one bit at a time from phase 1,
    // the low two bits of the second comb are held at phase 2, and the word leaves at
    // phase 4, thirteen clocks after a decimator without the skew
    localparam int COMB1_PHASE = 1;
    localparam int HOLD_PHASE = 2;
    localparam int WORD_PHASE = 4;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [13:0] toggle_reg;
    logic [2:0]  even_upper;
    logic [1:0]  even_lower;
    logic [2:0]  odd_upper;
    logic [1:0]  odd_lower;
    logic [2:0]  even_sum;
    logic [2:0]  odd_sum;
    logic [7:0]  phase;

    logic [3:1] count_delay1;
    logic [3:2] count_delay2;
    logic       count_delay3;
    logic [9:0] increment;
    logic [9:0] integrator1;
    logic [9:0] integrator2;
    logic [9:1] carry1;
    logic [9:1] carry2;
    logic [9:0] carry1_in;
    logic [9:0] carry2_in;

    logic [9:0] comb1;
    logic [9:0] comb2;
    logic [9:0] comb1_delay;
    logic [9:0] comb2_delay;
    logic [9:1] borrow1;
    logic [9:1] borrow2;
    logic [9:0] borrow1_in;
    logic [9:0] borrow2_in;
    logic [1:0] comb2_low;

    function automatic logic [9:0] majority(input logic [9:0] a, input logic [9:0] b, input logic [9:0] c);
        return (a & b) | (a & c) | (b & c);
    endfunction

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

    // integrators wrap at 10 bits; every bit has its own registered carry, so bit k runs
    // k clocks behind bit 0 and count bit k is delayed to match
    assign increment = {6'b0, count_delay3, count_delay2[2], count_delay1[1], count[0]};
    assign carry1_in = {carry1, 1'b0};
    assign carry2_in = {carry2, 1'b0};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count_delay1 <= '0;
            count_delay2 <= '0;
            count_delay3 <= 1'b0;
            integrator1  <= '0;
            integrator2  <= '0;
            carry1       <= '0;
            carry2       <= '0;
            phase        <= 8'b1;
        end else begin
            count_delay1 <= count[3:1];
            count_delay2 <= count_delay1[3:2];
            count_delay3 <= count_delay2[3];
            integrator1  <= integrator1 ^ increment ^ carry1_in;
            integrator2  <= integrator2 ^ integrator1 ^ carry2_in;
            carry1       <= 9'(majority(integrator1, increment, carry1_in));
            carry2       <= 9'(majority(integrator2, integrator1, carry2_in));
            phase        <= {phase[6:0], phase[7]};
        end

    // combs at the eighth clock, bit k at the kth clock after bit 0, with a registered borrow
    assign borrow1_in = {borrow1, 1'b0};
    assign borrow2_in = {borrow2, 1'b0};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            comb1       <= '0;
            comb2       <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            borrow1     <= '0;
            borrow2     <= '0;
            comb2_low   <= '0;
            dout        <= '0;
            dvalid      <= 1'b0;
        end else begin
            for (int k = 0; k < 10; k++) begin
                if (phase[(COMB1_PHASE + k) % 8]) begin
                    comb1[k]       <= integrator2[k] ^ comb1_delay[k] ^ borrow1_in[k];
                    comb1_delay[k] <= integrator2[k];
                end
                if (phase[(COMB1_PHASE + k + 1) % 8]) begin
                    comb2[k]       <= comb1[k] ^ comb2_delay[k] ^ borrow2_in[k];
                    comb2_delay[k] <= comb1[k];
                end
            end
            borrow1 <= 9'(majority(~integrator2, comb1_delay, borrow1_in));
            borrow2 <= 9'(majority(~comb1, comb2_delay, borrow2_in));

            // bits 0 and 1 of the next word arrive before bit 9 of this one
            if (phase[HOLD_PHASE])
                comb2_low <= comb2[1:0];
            dvalid <= phase[WORD_PHASE];
            if (phase[WORD_PHASE])
                dout <= {comb2[9:2], comb2_low};
        end

endmodule
