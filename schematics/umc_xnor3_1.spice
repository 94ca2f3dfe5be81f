* umc_xnor3_1: Y = !(A ^ B ^ C).  XOR2 (NOR2 + AOI21): t = A ^ B, then XNOR2 (NAND2 + OAI21): Y = !(t ^ C).
* nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_xnor3_1 A B C VGND VNB VPB VPWR Y
* XOR2: t = A ^ B
XN1 a1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 a1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 am B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 a1 A am VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 ax A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 t B ax VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN5 t a1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP3 t A aq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 t B aq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 aq a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* XNOR2: Y = !(t ^ C)
XN6 bm C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN7 b1 t bm VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP6 b1 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 b1 t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN8 Y t bq VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN9 Y C bq VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN10 bq b1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP8 bx t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP9 Y C bx VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP10 Y b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
