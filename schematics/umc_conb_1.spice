* umc_conb_1: tie cell, HI = 1 and LO = 0, with no feedback (one state only).
* HI: pfet from VPWR whose gate x is held a threshold above VGND by a diode-connected nfet.
* LO: nfet to VGND whose gate y is held a threshold below VPWR by a diode-connected pfet.
* nfet_01v8_lvt W=0.42, pfet_01v8 W=0.57, L=0.15.
.subckt umc_conb_1 HI LO VGND VNB VPB VPWR
XN1 x x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 HI x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XP2 y y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
XN2 LO y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
