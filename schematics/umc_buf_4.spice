* umc_buf_4: two inverters in series. Stage 1 (A -> X_n): 1 finger, nfet_01v8_lvt W=0.63, pfet_01v8 W=1.0.
* Stage 2 (X_n -> X): 4 fingers of the same devices. L=0.15.
.subckt umc_buf_4 A VGND VNB VPB VPWR X
XN0 X_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP0 X_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 X X_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 X X_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 X X_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP2 X X_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN3 X X_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP3 X X_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN4 X X_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP4 X X_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
