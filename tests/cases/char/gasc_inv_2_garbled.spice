* gasc_inv_2 with a garbled drain area on its P device, for the characteriser's refusal test
.subckt gasc_inv_2 A Y VGND VNB VPB VPWR
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.5x74 pd=4.5 as=0.5174 ps=4.5 w=1.99 l=0.15
Cw0 A Y 1.6687e-16
.ends gasc_inv_2
