// umc_buf_4: buffer, drive 4: X = A
// Behavioural model of the umc leaf cell; the sign-off simulation uses it as the reference.
// Timing arcs below exist for SDF back-annotation; values are filled from Liberty later.
`timescale 1ns / 1ps
`celldefine
module umc_buf_4 (X, A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input  A;
`ifdef USE_POWER_PINS
    inout  VPWR, VGND, VPB, VNB;
`endif
    buf (X, A);
    specify
        (A => X) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
