* umc_nor8_1: Y = !(A0+A1+A2+A3+A4+A5+A6+A7).  Two NOR4 (o0, o1), NAND2 -> z, then inverter.
* nfet_01v8_lvt W=0.63, pfet_01v8 W=0.84, L=0.15.
.subckt umc_nor8_1 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR Y
* NOR4: o0 = !(A0+A1+A2+A3)  (stack from VPWR: A0 first)
XN1 o0 A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 o0 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN3 o0 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN4 o0 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 ap1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 ap2 A1 ap1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 ap3 A2 ap2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 o0 A3 ap3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NOR4: o1 = !(A4+A5+A6+A7)  (stack from VPWR: A4 first)
XN5 o1 A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN6 o1 A5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN7 o1 A6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN8 o1 A7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP5 bp1 A4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP6 bp2 A5 bp1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 bp3 A6 bp2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP8 o1 A7 bp3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NAND2: z = !(o0.o1)  (stack from VGND: o0 first)
XN9 cs1 o0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN10 z o1 cs1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP9 z o0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP10 z o1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* INV: Y = !z
XN11 Y z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP11 Y z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
