// umc_nor8_1: Y = !(A0 | A1 | ... | A7)
// Behavioural model of the umc static cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_nor8_1 (Y, A0, A1, A2, A3, A4, A5, A6, A7
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A0, A1, A2, A3, A4, A5, A6, A7;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~(A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);
    specify
        (A0 => Y) = (0.0, 0.0);
        (A1 => Y) = (0.0, 0.0);
        (A2 => Y) = (0.0, 0.0);
        (A3 => Y) = (0.0, 0.0);
        (A4 => Y) = (0.0, 0.0);
        (A5 => Y) = (0.0, 0.0);
        (A6 => Y) = (0.0, 0.0);
        (A7 => Y) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
