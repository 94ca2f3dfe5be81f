// Behavioural reference of umc_block: the routed netlist must equal it on every vector.
module umc_block_ref #(parameter W = 16) (
    input  [W-1:0] a,
    input  [15:0]  b,
    output         eq,
    output         zero,
    output         pa,
    output         pbn,
    input          ck,
    output [W-1:0] y,
    output [W-1:0] x,
    output [W-1:0] xb,
    output         clk,
    output         clkb,
    output [1:0]   hi,
    output [1:0]   lo
);
    assign eq = (a[15:0] == b);
    assign zero = (a[15:0] == 16'd0);
    assign pa = ^a[15:0];
    assign pbn = ~^b[3:0];
    assign y = ~a;
    assign x = a;
    assign xb = a;
    assign clk = ck;
    assign clkb = ~ck;
    assign hi = 2'b11;
    assign lo = 2'b00;
endmodule
