* umc_inv_1: inverter, 1 finger(s) of nfet_01v8_lvt W=0.63 and pfet_01v8 W=1.0 (L=0.15)
.subckt umc_inv_1 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
