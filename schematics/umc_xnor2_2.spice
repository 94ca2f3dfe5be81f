* umc_xnor2_2: Y = !(A ^ B), drive 2.  XOR2 (NOR2 + AOI21 -> Yn) then an inverter of two fingers.
* nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_xnor2_2 A B VGND VNB VPB VPWR Y
* NOR2: n1 = !(A + B)
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 m B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 n1 A m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* AOI21: Yn = !(A.B + n1)
XN3 x A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 Yn B x VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN5 Yn n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP3 Yn A q VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 Yn B q VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 q n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* output inverter, two fingers
XN6 Y Yn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN7 Y Yn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP6 Y Yn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 Y Yn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
