// umc_block (issue 6), today's cut: a structural netlist of the umc cells that exist now.
// It becomes the 32-bit zero/equality detector + comparator with parity once the static
// and PDL cells land; the flow reads the cell list from the views, so only this RTL changes.
//   y  = ~a  through inv_1 -> inv_2 -> inv_4 (three inversions)
//   x  =  a  through buf_2 -> buf_4, and a second copy xb through inv_1 -> inv_1
//   clk/clkb = ck / ~ck from umc_clkinv_pair (the PDL clock generator)
//   hi/lo    = constants: Yosys maps them to umc_conb_1 (hilomap), OpenROAD repairs tie fanout
module umc_block #(parameter W = 16) (
    input  [W-1:0] a,
    input          ck,
    output [W-1:0] y,
    output [W-1:0] x,
    output [W-1:0] xb,
    output         clk,
    output         clkb,
    output [1:0]   hi,
    output [1:0]   lo
);
    genvar i;
    generate for (i = 0; i < W; i = i + 1) begin : g_bit
        wire n1, n2, n3, n4;
        umc_inv_1 u_i1 (.A(a[i]), .Y(n1));
        umc_inv_2 u_i2 (.A(n1),   .Y(n2));
        umc_inv_4 u_i4 (.A(n2),   .Y(y[i]));
        umc_buf_2 u_b2 (.A(a[i]), .X(n3));
        umc_buf_4 u_b4 (.A(n3),   .X(x[i]));
        umc_inv_1 u_j1 (.A(n3),   .Y(n4));
        umc_inv_1 u_j2 (.A(n4),   .Y(xb[i]));
    end endgenerate
    umc_clkinv_pair u_ck (.A(ck), .CLK(clk), .CLKB(clkb));
    assign hi = 2'b11;
    assign lo = 2'b00;
endmodule
