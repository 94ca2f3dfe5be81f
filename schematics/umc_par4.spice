* umc_par4: Y = A ^ B ^ C ^ D (4-input parity).  Three XOR2 (NOR2 + AOI21):
* t1 = A ^ B, t2 = C ^ D, Y = t1 ^ t2.  nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_par4 A B C D VGND VNB VPB VPWR Y
* t1 = A ^ B
XN1 a1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 a1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 am B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 a1 A am VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 ax A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 t1 B ax VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN5 t1 a1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP3 t1 A aq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 t1 B aq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 aq a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* t2 = C ^ D
XN6 b1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN7 b1 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP6 bm D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 b1 C bm VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN8 bx C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN9 t2 D bx VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN10 t2 b1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP8 t2 C bq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP9 t2 D bq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP10 bq b1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* Y = t1 ^ t2
XN11 c1 t2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN12 c1 t1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP11 cm t2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP12 c1 t1 cm VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN13 cx t1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN14 Y t2 cx VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN15 Y c1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP13 Y t1 cq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP14 Y t2 cq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP15 cq c1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
