// Behavioural reference of umc_block: the routed netlist must equal it in both clock phases.
// ck = 0 (precharge): the dynamic detectors eq, za read 1; ck = 1 (evaluate): their function.
module umc_block_ref (
    input  [31:0] a,
    input         ap,
    input  [31:0] b,
    input         bp,
    input         ck,
    output        eq,
    output        za,
    output        gt,
    output        lt,
    output        perr_a,
    output        perr_b,
    output        zb,
    output        mb,
    output [3:0]  mbb,
    output        pne,
    output        pf
);
    assign eq = ck ? ({ap, a} == {bp, b}) : 1'b1;
    assign za = ck ? (a == 32'd0) : 1'b1;
    assign gt = a > b;
    assign lt = a < b;
    assign perr_a = ~^{ap, a};      // odd parity: {ap, a} must hold an odd number of ones
    assign perr_b = ~^{bp, b};
    assign zb = (b == 32'd0);
    assign mb = (b == 32'hffffffff);
    assign mbb = {b[31:24] == 8'hff, b[23:16] == 8'hff, b[15:8] == 8'hff, b[7:0] == 8'hff};
    assign pne = ap ^ bp;
    assign pf = ~^{gt, lt, zb, mb};
endmodule
