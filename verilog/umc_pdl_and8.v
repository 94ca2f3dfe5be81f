// umc_pdl_and8: PDL 'HH' AND8, Y = A0.A1...A7
// Clocks from umc_clkinv_pair: CLK = A, CLKB = !A.  Precharge while CLK=0 or CLKB=1
// (either clock in its precharge state): Y = 1.  Evaluate while CLK=1 and CLKB=0: Y falls
// when the function is 0 and then holds 0 until the next precharge (a dynamic node is only
// discharged in evaluate); inputs must not make it rise again inside an evaluate phase.
// Inputs high during precharge ('H'), output precharged high ('H').
// Behavioural model of the umc dynamic cell; the sign-off simulation uses it as the reference.
// Specify paths and timing checks name the Liberty arcs and constraints (SDF back-annotation).
`timescale 1ns / 1ps
`celldefine
module umc_pdl_and8 (Y, A0, A1, A2, A3, A4, A5, A6, A7, CLK, CLKB
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A0, A1, A2, A3, A4, A5, A6, A7;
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
        else if (!(A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7))
            y = 1'b0;            // evaluate: discharge, held until the next precharge
    end
    assign Y = y;
    specify
        // Timing arcs of the Liberty (lib/umc__*.lib, docs/dynamic_liberty.md); values from SDF.
        // evaluate: CLK rise / CLKB fall -> Y fall (Liberty rising_edge / falling_edge, cell_fall)
        (posedge CLK => (Y -: 1'b0)) = (0.0, 0.0);
        (negedge CLKB => (Y -: 1'b0)) = (0.0, 0.0);
        // precharge: CLK fall / CLKB rise -> Y rise (Liberty falling_edge / rising_edge, cell_rise)
        (negedge CLK => (Y +: 1'b1)) = (0.0, 0.0);
        (posedge CLKB => (Y +: 1'b1)) = (0.0, 0.0);
        // a data input falling in evaluate -> Y fall (Liberty combinational, positive_unate, cell_fall)
        (A0 +=> Y) = (0.0, 0.0);
        (A1 +=> Y) = (0.0, 0.0);
        (A2 +=> Y) = (0.0, 0.0);
        (A3 +=> Y) = (0.0, 0.0);
        (A4 +=> Y) = (0.0, 0.0);
        (A5 +=> Y) = (0.0, 0.0);
        (A6 +=> Y) = (0.0, 0.0);
        (A7 +=> Y) = (0.0, 0.0);
        // a data input must rise before the evaluate edge (setup) or well after it (hold):
        // Liberty setup_rising/hold_rising to CLK and setup_falling/hold_falling to CLKB, rise_constraint
        $setup(posedge A0, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A0, 0.0);
        $setup(posedge A0, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A0, 0.0);
        $setup(posedge A1, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A1, 0.0);
        $setup(posedge A1, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A1, 0.0);
        $setup(posedge A2, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A2, 0.0);
        $setup(posedge A2, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A2, 0.0);
        $setup(posedge A3, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A3, 0.0);
        $setup(posedge A3, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A3, 0.0);
        $setup(posedge A4, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A4, 0.0);
        $setup(posedge A4, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A4, 0.0);
        $setup(posedge A5, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A5, 0.0);
        $setup(posedge A5, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A5, 0.0);
        $setup(posedge A6, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A6, 0.0);
        $setup(posedge A6, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A6, 0.0);
        $setup(posedge A7, posedge CLK, 0.0);
        $hold(posedge CLK, posedge A7, 0.0);
        $setup(posedge A7, negedge CLKB, 0.0);
        $hold(negedge CLKB, posedge A7, 0.0);
    endspecify
endmodule
`endcelldefine
