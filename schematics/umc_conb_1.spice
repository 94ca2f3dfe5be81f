* umc_conb_1: tie cell. Cross-coupled pair: the nfet pulls LO to VGND with its gate on HI,
* the pfet pulls HI to VPWR with its gate on LO. W=0.42, L=0.15.
.subckt umc_conb_1 HI LO VGND VNB VPB VPWR
XN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
