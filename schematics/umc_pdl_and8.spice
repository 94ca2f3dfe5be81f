* umc_pdl_and8: PDL 'HH' 8-input AND, Y = A0...A7 (pfet-evaluated NAND 'HL' + inverter).
* Clocks: CLK = A, CLKB = !A (umc_clkinv_pair). Precharge CLK=0/CLKB=1, evaluate CLK=1/CLKB=0.
* Z: dynamic node, predischarged low by XNC (CLKB), charged by 8 parallel pfets (inputs high
* during precharge), held low by the three-high keeper XNK1-3 (gate Y). Y = !Z: inverter
* skewed for the evaluate edge (XN1+XN2 strong, XP8 small) with XPY (CLK) precharging Y high.
* nfet_01v8_lvt / pfet_01v8, L=0.15.
.subckt umc_pdl_and8 A0 A1 A2 A3 A4 A5 A6 A7 CLK CLKB VGND VNB VPB VPWR Y
XNC Z CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP0 Z A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1 Z A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 Z A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 Z A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 Z A4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 Z A5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP6 Z A6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 Z A7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNK1 Z Y k1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNK2 k1 Y k2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNK3 k2 Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP8 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPY Y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
