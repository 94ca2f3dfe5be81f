* umc_tap_1: well tap. The n+ tap ties the nwell (VPB) to VPWR, the p+ tap ties the
* substrate (VNB) to VGND. No devices.
.subckt umc_tap_1 VGND VNB VPB VPWR
.ends
