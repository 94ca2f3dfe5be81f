* umc_fill_2: filler, 2 site(s), rails and wells only. No devices.
.subckt umc_fill_2 VGND VNB VPB VPWR
.ends
