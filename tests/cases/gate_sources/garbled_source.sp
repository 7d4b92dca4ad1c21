* nokit_inv_1 whose gate source line lacks its dc keyword
.subckt nokit_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* A:VPWR:Y
vshift_x1 shifted_gate_x1 A 0.05
X1 Y shifted_gate_x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nokit_inv_1
