* umc_fill_4: filler, 4 site(s), rails and wells only. No devices.
.subckt umc_fill_4 VGND VNB VPB VPWR
.ends
