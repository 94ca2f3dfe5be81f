// umc_inv_4: inverter, drive 4: Y = !A
// Behavioural model of the umc leaf cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_inv_4 (Y, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    not (Y, A);
    specify
        (A => Y) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
