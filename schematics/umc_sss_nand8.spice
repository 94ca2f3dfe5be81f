* umc_sss_nand8: speed-enhanced skewed static (SSS) NAND8, Y = !(A0...A7).
* Logic part: static NAND8, 8 parallel pfets and an 8-high nfet stack, all minimum width
* (skewed: neither side up-sized).  Inputs low during precharge (Y high); in evaluate Y only falls.
* Positive feedback: XFP1/XFP2 (gate Y) raises F when Y starts to fall, XM1 (gate F) then pulls Y
* down.  XNP (CLKB) is the precharge transistor: it holds F low during precharge so Y can
* return high; XNS (gate Y) is the small transistor that keeps F from floating while Y stays high.
* nfet_01v8_lvt / pfet_01v8, L=0.15.
.subckt umc_sss_nand8 A0 A1 A2 A3 A4 A5 A6 A7 CLKB VGND VNB VPB VPWR Y
XP0 Y A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP1 Y A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP2 Y A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP3 Y A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP4 Y A4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP5 Y A5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP6 Y A6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XP7 Y A7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XN0 Y A0 s0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 s0 A1 s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 s1 A2 s2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 s2 A3 s3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 s3 A4 s4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 s4 A5 s5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 s5 A6 s6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN7 s6 A7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XFP1 F Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XFP2 F Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS F Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNP F CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XM1 Y F VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
.ends
