* umc_xnor2_1: Y = !(A ^ B).  NAND2 (A, B -> n1) then OAI21: Y = !((A + B).n1).
* nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_xnor2_1 A B VGND VNB VPB VPWR Y
* NAND2: n1 = !(A.B)
XN1 m B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 n1 A m VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* OAI21: Y = !((A + B).n1)
XN3 Y A q VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 Y B q VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN5 q n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP3 x A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 Y B x VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
