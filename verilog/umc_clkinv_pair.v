// umc_clkinv_pair: clock pair: CLKB = !A, CLK = A
// Behavioural model of the umc leaf cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_clkinv_pair (CLKB, CLK, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output CLKB;
    output CLK;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    not (CLKB, A);
    buf (CLK, A);
    specify
        (A => CLKB) = (0.0, 0.0);
        (A => CLK) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
