* umc_nand2_1: Y = !(A.B).  nfet_01v8_lvt W=0.63 in series, pfet_01v8 W=0.84 in parallel, L=0.15.
.subckt umc_nand2_1 A B VGND VNB VPB VPWR Y
XN1 m A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 Y B m VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
