// umc_block (issue 6), today's cut: a structural netlist of every logic cell in the library.
// It becomes the 32-bit zero/equality detector + comparator with parity once the static
// and PDL cells land; the flow reads the cell list from the views, so only this RTL changes.
//   y  = ~a  through inv_1 -> inv_2 -> inv_4 (three inversions)
//   x  =  a  through buf_2 -> buf_4, and a second copy xb through inv_1 -> inv_1
//   clk/clkb = ck / ~ck from umc_clkinv_pair (the PDL clock generator)
//   hi/lo    = constants: Yosys maps them to umc_conb_1 (hilomap), OpenROAD repairs tie fanout
// The static path (16-bit a vs b):
//   eq   = (a == b): per-bit xnor2_1 (bits 0-7) / xnor2_2 (8-15), and8_1 / nand8_1, nand2 + inv
//   zero = (a == 0): nor2_1 pairs into and8_1
//   pa   = ^a: par4 x4, xor3_1, xor2_1;   pbn = ~^b[3:0]: xnor2_1, xor2_1, xor2_2
module umc_block #(parameter W = 16) (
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
    // ---- static path ------------------------------------------------------------------
    wire [15:0] e;
    wire [7:0]  z;
    genvar k;
    generate for (k = 0; k < 8; k = k + 1) begin : g_eq
        umc_xnor2_1 u_xl (.A(a[k]),     .B(b[k]),     .Y(e[k]));
        umc_xnor2_2 u_xh (.A(a[k + 8]), .B(b[k + 8]), .Y(e[k + 8]));
        umc_nor2_1  u_z  (.A(a[2 * k]), .B(a[2 * k + 1]), .Y(z[k]));
    end endgenerate
    wire eq_lo, neq_hi, eq_hi, eqn;
    umc_and8_1  u_eql (.A0(e[0]), .A1(e[1]), .A2(e[2]), .A3(e[3]), .A4(e[4]), .A5(e[5]), .A6(e[6]), .A7(e[7]), .Y(eq_lo));
    umc_nand8_1 u_eqh (.A0(e[8]), .A1(e[9]), .A2(e[10]), .A3(e[11]), .A4(e[12]), .A5(e[13]), .A6(e[14]), .A7(e[15]), .Y(neq_hi));
    umc_inv_1   u_eqi (.A(neq_hi), .Y(eq_hi));
    umc_nand2_1 u_eqn (.A(eq_lo), .B(eq_hi), .Y(eqn));
    umc_inv_2   u_eqo (.A(eqn), .Y(eq));
    umc_and8_1  u_zr  (.A0(z[0]), .A1(z[1]), .A2(z[2]), .A3(z[3]), .A4(z[4]), .A5(z[5]), .A6(z[6]), .A7(z[7]), .Y(zero));
    wire [3:0] p;
    wire p3, pb;
    umc_par4    u_p0 (.A(a[0]),  .B(a[1]),  .C(a[2]),  .D(a[3]),  .Y(p[0]));
    umc_par4    u_p1 (.A(a[4]),  .B(a[5]),  .C(a[6]),  .D(a[7]),  .Y(p[1]));
    umc_par4    u_p2 (.A(a[8]),  .B(a[9]),  .C(a[10]), .D(a[11]), .Y(p[2]));
    umc_par4    u_p3 (.A(a[12]), .B(a[13]), .C(a[14]), .D(a[15]), .Y(p[3]));
    umc_xor3_1  u_x3 (.A(p[0]), .B(p[1]), .C(p[2]), .Y(p3));
    umc_xor2_1  u_x2 (.A(p3), .B(p[3]), .Y(pa));
    wire pb0;
    umc_xnor2_1 u_n3 (.A(b[0]), .B(b[1]), .Y(pb0));
    umc_xor2_1  u_n4 (.A(pb0), .B(b[2]), .Y(pb));
    umc_xor2_2  u_o2 (.A(pb), .B(b[3]), .Y(pbn));
    umc_clkinv_pair u_ck (.A(ck), .CLK(clk), .CLKB(clkb));
    assign hi = 2'b11;
    assign lo = 2'b00;
endmodule
