* umc_xor2_1: Y = A ^ B.  NOR2 (A, B -> n1) then AOI21: Y = !(A.B + n1).
* nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_xor2_1 A B VGND VNB VPB VPWR Y
* NOR2: n1 = !(A + B)
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 m B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 n1 A m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* AOI21: Y = !(A.B + n1)
XN3 x A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 Y B x VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN5 Y n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP3 Y A q VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 Y B q VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 q n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
