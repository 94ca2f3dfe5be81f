* umc_nor2_1: Y = !(A + B).  nfet_01v8_lvt W=0.63 in parallel, pfet_01v8 W=0.84 in series, L=0.15.
.subckt umc_nor2_1 A B VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 Y B m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
