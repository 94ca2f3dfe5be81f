* umc_pdl_eq8: PDL 8-bit equality, Y = (A[7:0] == B[7:0]).
* Per bit i: E_i = !(CLK . (A_i ^ B_i)) -- NAND2 n_i = !(A_i.B_i), then OAI211
* E_i = !((A_i+B_i) . n_i . CLK): the clocked XNOR is forced high (pfet off) during precharge.
* Then the wide AND of E_i as umc_pdl_and8 (pfet-evaluated, predischarged on CLKB, keeper, Y
* precharged high on CLK).  A, B static: stable while CLK=1, free while CLK=0.
* nfet_01v8_lvt / pfet_01v8, L=0.15.
.subckt umc_pdl_eq8 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CLK CLKB VGND VNB VPB VPWR Y
* bit 0
XQA0 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB0 n0 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA0 n0 A0 m0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB0 m0 B0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA0 E0 A0 r0 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB0 r0 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN0 E0 n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC0 E0 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA0 E0 A0 s0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB0 E0 B0 s0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN0 s0 n0 t0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC0 t0 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 1
XQA1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB1 n1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA1 n1 A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB1 m1 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA1 E1 A1 r1 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB1 r1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN1 E1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC1 E1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA1 E1 A1 s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB1 E1 B1 s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN1 s1 n1 t1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC1 t1 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 2
XQA2 n2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB2 n2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA2 n2 A2 m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB2 m2 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA2 E2 A2 r2 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB2 r2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN2 E2 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC2 E2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA2 E2 A2 s2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB2 E2 B2 s2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN2 s2 n2 t2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC2 t2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 3
XQA3 n3 A3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB3 n3 B3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA3 n3 A3 m3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB3 m3 B3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA3 E3 A3 r3 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB3 r3 B3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN3 E3 n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC3 E3 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA3 E3 A3 s3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB3 E3 B3 s3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN3 s3 n3 t3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC3 t3 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 4
XQA4 n4 A4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB4 n4 B4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA4 n4 A4 m4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB4 m4 B4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA4 E4 A4 r4 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB4 r4 B4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN4 E4 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC4 E4 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA4 E4 A4 s4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB4 E4 B4 s4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN4 s4 n4 t4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC4 t4 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 5
XQA5 n5 A5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB5 n5 B5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA5 n5 A5 m5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB5 m5 B5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA5 E5 A5 r5 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB5 r5 B5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN5 E5 n5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC5 E5 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA5 E5 A5 s5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB5 E5 B5 s5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN5 s5 n5 t5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC5 t5 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 6
XQA6 n6 A6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB6 n6 B6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA6 n6 A6 m6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB6 m6 B6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA6 E6 A6 r6 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB6 r6 B6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN6 E6 n6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC6 E6 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA6 E6 A6 s6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB6 E6 B6 s6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN6 s6 n6 t6 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC6 t6 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* bit 7
XQA7 n7 A7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XQB7 n7 B7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMA7 n7 A7 m7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMB7 m7 B7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XRA7 E7 A7 r7 VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRB7 r7 B7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRN7 E7 n7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XRC7 E7 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XSA7 E7 A7 s7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSB7 E7 B7 s7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSN7 s7 n7 t7 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XSC7 t7 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* wide AND
XNC Z CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP0 Z E0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1 Z E1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 Z E2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 Z E3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 Z E4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 Z E5 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP6 Z E6 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 Z E7 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNK1 Z Y k1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNK2 k1 Y k2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNK3 k2 Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XN2 Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15
XP8 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPY Y CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
