// 4-bit adder with sum parity

module adder4_parity (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       parity
);

    wire [4:0] carry;
    wire [3:0] propagate;

    assign carry[0] = carry_in;

    // ripple the carry through four full adders
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : full_adder
            assign propagate[bit_index] = a[bit_index] ^ b[bit_index];
            assign sum[bit_index] = propagate[bit_index] ^ carry[bit_index];
            assign carry[bit_index + 1] = (a[bit_index] & b[bit_index])
                                        | (propagate[bit_index] & carry[bit_index]);
        end
    endgenerate

    assign carry_out = carry[4];

    // compute even parity of the sum
    assign parity = ^sum;

endmodule
