// umc_pdl_eq8: PDL 8-bit equality, Y = (A[7:0] == B[7:0])
// Clocks from umc_clkinv_pair: CLK = A, CLKB = !A.  Precharge while CLK=0 or CLKB=1
// (either clock in its precharge state): Y = 1.  Evaluate while CLK=1 and CLKB=0: Y falls
// when the function is 0 and then holds 0 until the next precharge (a dynamic node is only
// discharged in evaluate); inputs must not make it rise again inside an evaluate phase.
// A and B are static data: stable while CLK=1, free to change while CLK=0.
// Behavioural model of the umc dynamic cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_pdl_eq8 (Y, A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7, CLK, CLKB
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7;
    // clock pins: the Liberty declares CLK and CLKB with `clock : true`
    input  CLK, CLKB;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    reg y;
    initial y = 1'b1;
    always @(*) begin
        if (!CLK || CLKB)
            y = 1'b1;            // precharge
        else if ({A7,A6,A5,A4,A3,A2,A1,A0} != {B7,B6,B5,B4,B3,B2,B1,B0})
            y = 1'b0;            // evaluate: discharge, held until the next precharge
    end
    assign Y = y;
    specify
        (CLK => Y) = (0.0, 0.0);
        (CLKB => Y) = (0.0, 0.0);
        (A0 => Y) = (0.0, 0.0);
        (A1 => Y) = (0.0, 0.0);
        (A2 => Y) = (0.0, 0.0);
        (A3 => Y) = (0.0, 0.0);
        (A4 => Y) = (0.0, 0.0);
        (A5 => Y) = (0.0, 0.0);
        (A6 => Y) = (0.0, 0.0);
        (A7 => Y) = (0.0, 0.0);
        (B0 => Y) = (0.0, 0.0);
        (B1 => Y) = (0.0, 0.0);
        (B2 => Y) = (0.0, 0.0);
        (B3 => Y) = (0.0, 0.0);
        (B4 => Y) = (0.0, 0.0);
        (B5 => Y) = (0.0, 0.0);
        (B6 => Y) = (0.0, 0.0);
        (B7 => Y) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
