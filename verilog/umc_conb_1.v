// umc_conb_1: tie cell: HI = 1, LO = 0
// Behavioural model of the umc leaf cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_conb_1 (HI, LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
