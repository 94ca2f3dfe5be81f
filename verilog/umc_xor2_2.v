// umc_xor2_2: Y = A ^ B, drive 2
// Behavioural model of the umc static cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_xor2_2 (Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A, B;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    assign Y = A ^ B;
    specify
        (A => Y) = (0.0, 0.0);
        (B => Y) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
