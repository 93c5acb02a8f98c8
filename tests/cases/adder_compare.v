// ----------------------------------------------------------------------------
// adder_compare.v
// Ripple-carry adder with a limit comparison
// ----------------------------------------------------------------------------

module adder_compare (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       cin,
    input  wire [7:0] limit,
    output wire [7:0] sum,
    output wire       cout,
    output wire       over
);

    wire [8:0] carry;

    assign carry[0] = cin;

    // ripple chain
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : bit_slice
            assign sum[i]       = a[i] ^ b[i] ^ carry[i];
            assign carry[i + 1] = (a[i] & b[i]) | (carry[i] & (a[i] ^ b[i]));
        end
    endgenerate

    assign cout = carry[8];

    // limit comparison
    assign over = sum > limit;

endmodule
