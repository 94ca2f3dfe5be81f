* umc_and8_1: Y = A0.A1.A2.A3.A4.A5.A6.A7.  Two NAND4 (n1, n2) then NOR2.
* nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_and8_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
* NAND4: n1 = !(A0.A1.A2.A3)  (stack from VGND: A0 first)
XN1 as1 A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 as2 A1 as1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN3 as3 A2 as2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 n1 A3 as3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 n1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 n1 A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NAND4: n2 = !(A4.A5.A6.A7)  (stack from VGND: A4 first)
XN5 bs1 A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN6 bs2 A5 bs1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN7 bs3 A6 bs2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN8 n2 A7 bs3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP5 n2 A4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP6 n2 A5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 n2 A6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP8 n2 A7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NOR2: Y = !(n1 + n2)  (stack from VPWR: n1 first)
XN9 Y n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN10 Y n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP9 cs1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP10 Y n2 cs1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
