`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, in port order
module dsp_cosim (
    input  logic [15:0] in_bits,
    output logic [3:0]  out_bits
);

    haviq_dsp dsp (
        .clk    (in_bits[15]),
        .rst_n  (in_bits[14]),
        .toggle (in_bits[13:0]),
        .count  (out_bits)
    );

endmodule
