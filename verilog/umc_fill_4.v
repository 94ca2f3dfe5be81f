// umc_fill_4: filler, 4 site(s); no logic
// Behavioural model of the umc leaf cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine
