* umc_clkinv_pair: two inverters in series. Stage 1 (A -> CLKB): 1 finger, nfet_01v8_lvt W=0.63, pfet_01v8 W=1.0.
* Stage 2 (CLKB -> CLK): 2 fingers of the same devices. L=0.15.
.subckt umc_clkinv_pair A CLK CLKB VGND VNB VPB VPWR
XN0 CLKB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP0 CLKB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 CLK CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 CLK CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 CLK CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP2 CLK CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
