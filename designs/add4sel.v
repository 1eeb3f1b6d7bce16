// ---------------------------------------------------------------------------
// add4sel.v   4-bit adder, sum bit 3 or carry out by select
// ---------------------------------------------------------------------------
module add4sel (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sel,
    output wire       y
);
    wire [4:0] sum = a + b;

    assign y = sel ? sum[3] : sum[4];
endmodule
