* umc_fill_1: filler, 1 site(s), rails and wells only. No devices.
.subckt umc_fill_1 VGND VNB VPB VPWR
.ends
